*==============================================================================
* bias.sp  Weak-inversion beta-multiplier reference, five 10 uA sinks
*==============================================================================
.subckt bias vdda vss pd_a ib_in ib_i1 ib_i2 ib_dac ib_cmp

*------------------------------------------------------------------------------
* Reference core, 5 uA a branch
*------------------------------------------------------------------------------
xpa    vbc  vbp  vdda vdda sg13_hv_pmos w=4u   l=4u
xpb    vbp  vbp  vdda vdda sg13_hv_pmos w=4u   l=4u
xnd    vbc  vbc  vbn  vss  sg13_hv_nmos w=20u  l=1u    ; level shift for the cascode gate
xna    vbn  vbn  vss  vss  sg13_hv_nmos w=400u l=1u    ; 0.0125 uA/sq, area for 0.37 mV of pair spread
xnbc   vbp  vbc  nbd  vss  sg13_hv_nmos w=20u  l=1u    ; copies vbn onto nbd
xnb    nbd  vbn  core vss  sg13_hv_nmos w=3200u l=1u   ; K = 8
xrc    core vss  vss  rsil w=0.5u l=796u               ; sets I, its tempco cancels the PTAT slope
cw_vbn vbn  vss  30f                                   ; est. wire
cw_vbp vbp  vss  30f                                   ; est. wire

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------
* The leaker pulls sense low whatever state the core is in, so the kick
* fires after a supply ramp or dip with pd low as well as after power-down.
* Once the core runs, xpsn outruns the leaker at least 1.6 times and the
* kick stops. The kick goes into vbn, which holds nearly all of the core's
* 3600 um2 of gate. Into vbc it lifted the cascode first, and the current
* that charged nbd stopped the kick through xpsn before vbn had charged.
* xpkc lifts the cascode gate alone, so the core overshoots once and its
* sinks pull the 2 pF gate lines down from VDDA the faster.
xpsn   sense vbp  vdda vdda sg13_hv_pmos w=4u   l=8u   ; 2.5 uA up when saturated, 2.1 at ss_cold
xnlk   sense pd_b vss  vss  sg13_hv_nmos w=0.45u l=100u ; 1.3 to 1.6 uA down, off in power-down
xpkk   kick  sense vdda vdda sg13_hv_pmos w=4u   l=4u
xpkg   vbn   pd_a kick vdda sg13_hv_pmos w=4u   l=1u
xpkc   vbc   pd_a kick vdda sg13_hv_pmos w=0.45u l=8u

*------------------------------------------------------------------------------
* Cascode gate, 5 uA
*------------------------------------------------------------------------------
xpcg   vcas vbp  vdda vdda sg13_hv_pmos w=4u   l=4u
xncg   vcas vcas cgs  vss  sg13_hv_nmos w=1u   l=1u    ; cascode replica at half width
xrcg   cgs  vss  vss  rppd w=0.5u l=270u                ; 0.7 V, leaves 0.4 V on each bottom device

*------------------------------------------------------------------------------
* Master sink, 10 uA
*------------------------------------------------------------------------------
xpm1   vgm  vbp  vdda vdda sg13_hv_pmos w=4u   l=4u
xpm2   vgm  vbp  vdda vdda sg13_hv_pmos w=4u   l=4u
xnmc   vgm  vcas mm   vss  sg13_hv_nmos w=2u   l=1u
xnmb   mm   vgm  msrc vss  sg13_hv_nmos w=8u   l=4u    ; 8/4 in every sink, for matching
xrmb   msrc vss  vss  rppd w=0.5u l=58u                 ; 30 k, 0.3 V
cw_vgm vgm  vss  50f                                   ; est. wire

*------------------------------------------------------------------------------
* Output sinks, 10 uA each
*------------------------------------------------------------------------------
xnic   ib_in  vcas min  vss sg13_hv_nmos w=2u l=1u
xnib   min    vgm  sin  vss sg13_hv_nmos w=8u l=4u
xrib   sin    vss  vss  rppd w=0.5u l=58u

xn1c   ib_i1  vcas m1   vss sg13_hv_nmos w=2u l=1u
xn1b   m1     vgm  s1   vss sg13_hv_nmos w=8u l=4u
xr1b   s1     vss  vss  rppd w=0.5u l=58u

xn2c   ib_i2  vcas m2   vss sg13_hv_nmos w=2u l=1u
xn2b   m2     vgm  s2   vss sg13_hv_nmos w=8u l=4u
xr2b   s2     vss  vss  rppd w=0.5u l=58u

xndc   ib_dac vcas mdac    vss sg13_hv_nmos w=2u l=1u
xndb   mdac   vgm  dac_src vss sg13_hv_nmos w=8u l=4u
xrdb   dac_src vss vss     rppd w=0.5u l=58u

xncc   ib_cmp vcas mcmp vss sg13_hv_nmos w=2u l=1u
xncb   mcmp   vgm  scmp vss sg13_hv_nmos w=8u l=4u
xrcb   scmp   vss  vss  rppd w=0.5u l=58u

cw_in  ib_in  vss  50f                                 ; est. wire
cw_i1  ib_i1  vss  50f                                 ; est. wire
cw_i2  ib_i2  vss  50f                                 ; est. wire
cw_dac ib_dac vss  50f                                 ; est. wire
cw_cmp ib_cmp vss  50f                                 ; est. wire

* The consumers' gate lines are held to VDDA by 2 pF each, about a 2 MHz
* corner with their diodes. The reference's noise near the clock would
* otherwise reach the copier sources and the input stage, and fold into the
* band when the integrators sample.
xcdin  vdda ib_in  cap_cmim w=37u l=37u
xcdi1  vdda ib_i1  cap_cmim w=37u l=37u
xcdi2  vdda ib_i2  cap_cmim w=37u l=37u

*------------------------------------------------------------------------------
* Power-down
*------------------------------------------------------------------------------
xpinv  pd_b pd_a vdda vdda sg13_hv_pmos w=1u   l=0.45u
xninv  pd_b pd_a vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xpdp   vbp  pd_b vdda vdda sg13_hv_pmos w=1u   l=0.45u
xpdn   vbn  pd_a vss  vss  sg13_hv_nmos w=1u   l=0.45u
xpdl   vbc  pd_a vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xpds   sense pd_a vss  vss  sg13_hv_nmos w=0.5u l=0.45u ; holds the start-up armed
xpdc   vcas pd_a vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xpdm   vgm  pd_a vss  vss  sg13_hv_nmos w=0.5u l=0.45u
.ends bias
