*==============================================================================
* comparator.sp  Current comparator, tracks in phi2, latches at its fall
*==============================================================================
.subckt comparator vdda vss phi2 rst_a pd_a in bit bit_b ib

*------------------------------------------------------------------------------
* Bias from the 10 uA sink
*------------------------------------------------------------------------------
xpd    ib    ib    sd    vdda sg13_hv_pmos w=1u   l=1u  m=4
xrd    vdda  sd    vss   rppd w=0.5u l=155u m=4                 ; 80 k a unit, 0.2 V
xpr    vbh   ib    sr    vdda sg13_hv_pmos w=1u   l=1u
xrr    vdda  sr    vss   rppd w=0.5u l=155u

* replica of the input pair, 2.5 uA
xrh    vbh   vb    vss   rppd w=0.5u l=232u                      ; 0.3 V, gate of the n clamp
xnr1   vb    vb    vr    vss  sg13_hv_nmos w=1u   l=0.5u
xnr2   vr    vr    vss   vss  sg13_hv_nmos w=1u   l=3u          ; its Vgs sets in near 1.0 V
xcr    vr    vss   cap_cmim w=10u l=10u                            ; 0.15 pF, stiffens the input sink gate
xcb    vb    vss   cap_cmim w=8u  l=8u

* load bias of the gain stage, kept apart from vr so the swing of m does
* not kick the input sink
xpa    va    ib    sa    vdda sg13_hv_pmos w=1u   l=1u
xra    vdda  sa    vss   rppd w=0.5u l=155u
xnab   va    va    vss   vss  sg13_hv_nmos w=1u   l=3u
xca    va    vss   cap_cmim w=10u l=10u

*------------------------------------------------------------------------------
* Input pair, 20 uA
*------------------------------------------------------------------------------
* The sink sits at the replica's own Vds, and the grounded-gate device holds
* in at one Vgs below vb, so in settles at the replica Vgs.
xpl    n     ib    sl    vdda sg13_hv_pmos w=1u   l=1u  m=8
xrl    vdda  sl    vss   rppd w=0.5u l=155u m=8
xncg   n     vb    in    vss  sg13_hv_nmos w=1u   l=0.5u m=8
xnsk   in    vr    vss   vss  sg13_hv_nmos w=1u   l=3u  m=8     ; 20 uA, above any copy current

* A large current drawn from in would pull n down and the grounded-gate
* device out of saturation, dragging in with it. The clamp holds n about
* 0.3 V above that point.
xncl   vdda  vbh   n     vss  sg13_hv_nmos w=2u   l=0.45u

*------------------------------------------------------------------------------
* Auto-zeroed gain stage
*------------------------------------------------------------------------------
* While reset the amplifier is diode-connected and holds n one Vgs below
* vdda. Released, n integrates the net input current and m swings to a rail.
xa1p   m     n     vdda vdda sg13_hv_pmos w=4u   l=1u
xa1n   m     va    vss  vss  sg13_hv_nmos w=1u   l=3u  m=4     ; 10 uA, also absorbs junk into in while reset
xzn    n     rs    m    vss  sg13_hv_nmos w=0.5u l=0.45u
xzp    n     rs_b  m    vdda sg13_hv_pmos w=0.5u l=0.45u

* The PMOS is a quarter of the amplifier device and the NMOS is weak, so
* d rests low and flips once m falls about 0.35 V below its reset level.
xa2p   d     m     vdda vdda sg13_hv_pmos w=1u   l=1u
xa2n   d     m     vss  vss  sg13_hv_nmos w=0.5u l=4u

*------------------------------------------------------------------------------
* Clock and control
*------------------------------------------------------------------------------
xc1p   phi2_b phi2   vdda vdda sg13_hv_pmos w=2u l=0.45u
xc1n   phi2_b phi2   vss  vss  sg13_hv_nmos w=1u l=0.45u
xc2p   phi2_d phi2_b vdda vdda sg13_hv_pmos w=0.5u l=1u            ; slow, delays the reset past the latch
xc2n   phi2_d phi2_b vss  vss  sg13_hv_nmos w=0.5u l=2u

* rs = nor(phi2_d, pd_a)
xr1p   rsm   phi2_d vdda vdda sg13_hv_pmos w=1u  l=0.45u
xr2p   rs    pd_a   rsm  vdda sg13_hv_pmos w=1u   l=0.45u
xr1n   rs    phi2_d vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xr2n   rs    pd_a   vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xr3p   rs_b  rs     vdda vdda sg13_hv_pmos w=1u   l=0.45u
xr3n   rs_b  rs     vss  vss  sg13_hv_nmos w=0.5u l=0.45u

xpbp   pd_b  pd_a   vdda vdda sg13_hv_pmos w=1u   l=0.45u
xpbn   pd_b  pd_a   vss  vss  sg13_hv_nmos w=0.5u l=0.45u

* Reset of the output latch, held until phi2 rises after the release of
* rst_a. rst_a falls with phi1, just before phi2 rises, so a 1 left in the
* tracking latch would otherwise have under a nanosecond to set the latch.
* rst_b = not(rst_a or pd_a or (rst_h and phi2_h)), rst_h = not(rst_b)
xhcp   phi2_h phi2  vdda vdda sg13_hv_pmos w=1u   l=0.45u   ; own inverter, keeps load off phi2_b and the decision
xhcn   phi2_h phi2  vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xs1p   sm    rst_a  vdda vdda sg13_hv_pmos w=1u   l=0.45u
xs2p   sn    pd_a   sm   vdda sg13_hv_pmos w=1u   l=0.45u
xs3p   rst_b rst_h  sn   vdda sg13_hv_pmos w=1u   l=0.45u
xs4p   rst_b phi2_h sn   vdda sg13_hv_pmos w=1u   l=0.45u
xs1n   rst_b rst_a  vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xs2n   rst_b pd_a   vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xs3n   rst_b rst_h  sh   vss  sg13_hv_nmos w=0.5u l=0.45u
xs4n   sh    phi2_h vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xhp    rst_h rst_b  vdda vdda sg13_hv_pmos w=1u   l=0.45u
xhn    rst_h rst_b  vss  vss  sg13_hv_nmos w=0.5u l=0.45u

*------------------------------------------------------------------------------
* Tracking latch, open while phi2 is high
*------------------------------------------------------------------------------
xt1n   d     phi2   qm   vss  sg13_hv_nmos w=0.5u l=0.45u
xt1p   d     phi2_b qm   vdda sg13_hv_pmos w=0.5u l=0.45u
xq1p   qm_b  qm     vdda vdda sg13_hv_pmos w=1u   l=0.45u
xq1n   qm_b  qm     vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xq2p   qf    qm_b   vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xq2n   qf    qm_b   vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xt2n   qf    phi2_b qm   vss  sg13_hv_nmos w=0.5u l=0.45u
xt2p   qf    phi2   qm   vdda sg13_hv_pmos w=0.5u l=0.45u

*------------------------------------------------------------------------------
* Output SR latch, loaded at the fall of phi2
*------------------------------------------------------------------------------
* set_b = nand(qm, phi2_b, rst_b)
xe1p   set_b qm     vdda vdda sg13_hv_pmos w=1u   l=0.45u
xe2p   set_b phi2_b vdda vdda sg13_hv_pmos w=1u   l=0.45u
xe3p   set_b rst_b  vdda vdda sg13_hv_pmos w=1u   l=0.45u
xe1n   set_b qm     e1   vss  sg13_hv_nmos w=3u   l=0.45u
xe2n   e1    phi2_b e2   vss  sg13_hv_nmos w=3u   l=0.45u
xe3n   e2    rst_b  vss  vss  sg13_hv_nmos w=3u   l=0.45u

* reset_b = nand(qm_b, phi2_b)
xf1p   res_b qm_b   vdda vdda sg13_hv_pmos w=1u   l=0.45u
xf2p   res_b phi2_b vdda vdda sg13_hv_pmos w=1u   l=0.45u
xf1n   res_b qm_b   f1   vss  sg13_hv_nmos w=2u   l=0.45u
xf2n   f1    phi2_b vss  vss  sg13_hv_nmos w=2u   l=0.45u

* bit = nand(set_b, bit_b)
xb1p   bit   set_b  vdda vdda sg13_hv_pmos w=3u   l=0.45u
xb2p   bit   bit_b  vdda vdda sg13_hv_pmos w=3u   l=0.45u
xb1n   bit   set_b  b1   vss  sg13_hv_nmos w=3u   l=0.45u
xb2n   b1    bit_b  vss  vss  sg13_hv_nmos w=3u   l=0.45u

* bit_b = nand(reset_b, bit, rst_b)
xg1p   bit_b res_b  vdda vdda sg13_hv_pmos w=3u   l=0.45u
xg2p   bit_b bit    vdda vdda sg13_hv_pmos w=3u   l=0.45u
xg3p   bit_b rst_b  vdda vdda sg13_hv_pmos w=3u   l=0.45u
xg1n   bit_b res_b  g1   vss  sg13_hv_nmos w=4u   l=0.45u
xg2n   g1    bit    g2   vss  sg13_hv_nmos w=4u   l=0.45u
xg3n   g2    rst_b  vss  vss  sg13_hv_nmos w=4u   l=0.45u

*------------------------------------------------------------------------------
* Power-down
*------------------------------------------------------------------------------
xoib   ib    pd_b   vdda vdda sg13_hv_pmos w=1u   l=0.45u
xon    n     pd_b   vdda vdda sg13_hv_pmos w=1u   l=0.45u
xom    m     pd_b   vdda vdda sg13_hv_pmos w=0.5u l=0.45u   ; m floats with the zeroing switch open, and drew 1 uA through d at ss_cold
xovb   vbh   pd_a   vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xovc   vb    pd_a   vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xovr   vr    pd_a   vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xova   va    pd_a   vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xoin   in    pd_a   vss  vss  sg13_hv_nmos w=0.5u l=0.45u

*------------------------------------------------------------------------------
* Estimated wire loads
*------------------------------------------------------------------------------
cw_in  in    vss   20f
cw_n   n     vss   5f
cw_m   m     vss   3f
cw_bit bit   vss   20f
cw_bb  bit_b vss   20f
.ends comparator
