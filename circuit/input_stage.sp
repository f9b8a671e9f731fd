*==============================================================================
* input_stage.sp  Regulated photodiode input, x1 and x0.5 outputs
*==============================================================================
.subckt input_stage vdda vss pd_a iin in1 in2 ib

*------------------------------------------------------------------------------
* Local bias from the 10 uA sink, 2 uA units
*------------------------------------------------------------------------------
xpref  ib   ib   sref vdda sg13_hv_pmos w=10u  l=4u
xrref  vdda sref vss  rppd w=0.5u l=48u                 ; 25 k, 0.25 V

* pedestal into iin
xpp1   iin  ib   sp1  vdda sg13_hv_pmos w=2u l=4u
xrp1   vdda sp1  vss  rppd w=0.5u l=240u
xpp2   iin  ib   sp2  vdda sg13_hv_pmos w=2u l=4u
xrp2   vdda sp2  vss  rppd w=0.5u l=240u

* removal at in1 (4 uA) and in2 (2 uA)
xpr1   in1  ib   sr1  vdda sg13_hv_pmos w=2u l=4u
xrr1   vdda sr1  vss  rppd w=0.5u l=240u
xpr2   in1  ib   sr2  vdda sg13_hv_pmos w=2u l=4u
xrr2   vdda sr2  vss  rppd w=0.5u l=240u
xpr3   in2  ib   sr3  vdda sg13_hv_pmos w=2u l=4u
xrr3   vdda sr3  vss  rppd w=0.5u l=240u

* amplifier load gate and cascode gate
xpab   vna  ib   sab  vdda sg13_hv_pmos w=2u l=4u
xrab   vdda sab  vss  rppd w=0.5u l=240u
xnab   vna  vna  vss  vss  sg13_hv_nmos w=0.5u l=0.53u
xcna   vna  vss  cap_cmim w=37u l=37u                  ; 2 pF, keeps xnab's noise off the load near the clock
* vna's 2 pF would take 0.85 us from the 2 uA of xpab alone, and the loop
* then drains the charge that the light put on iin during the wake-up,
* which kicks the gate line ib near 1.5 us at the slow corner. xpbs adds
* 8 uA until vna carries half its final current in xndv's mirror.
xpbs   bst  ib   sbs  vdda sg13_hv_pmos w=8u l=4u
xrbs   vdda sbs  vss  rppd w=0.5u l=60u
xnbs   vna  det  bst  vss  sg13_hv_nmos w=2u l=0.45u
xpdt   det  ib   sdt  vdda sg13_hv_pmos w=2u l=4u
xrdt   vdda sdt  vss  rppd w=0.5u l=240u
xndv   det  vna  vss  vss  sg13_hv_nmos w=1u l=0.53u      ; twice xnab, so det falls at half of vna's current
xpcb   vcn  ib   scb  vdda sg13_hv_pmos w=2u l=4u
xrcb   vdda scb  vss  rppd w=0.5u l=240u
xncb   vcn  vcn  rcb  vss  sg13_hv_nmos w=2u l=0.5u
xrcn   rcb  vss  vss  rppd w=0.5u l=470u                 ; 245 k, puts mb near 0.55 V

*------------------------------------------------------------------------------
* Regulated common-gate input
*------------------------------------------------------------------------------
xpcg   mi   vg   cgs  cgs  sg13_hv_pmos w=6u   l=0.45u
xrcg   iin  cgs  vss  rppd w=1u l=76u                   ; 20 k, keeps the input pole well under vg's; 10 k rang 12 % at ff_hot
xpam   vg   iin  vdda vdda sg13_hv_pmos w=16u  l=0.45u ng=2
xnal   vg   vna  vss  vss  sg13_hv_nmos w=5u   l=0.53u ng=2  ; 20 uA
cw_vg  vg   vss  5f                                      ; est. wire
cw_iin iin  vss  50f                                     ; est. wire to the pad

*------------------------------------------------------------------------------
* Cascoded NMOS mirror, 12 uA units
*------------------------------------------------------------------------------
xnic   mi   vcn  mb   vss  sg13_hv_nmos w=40u l=0.5u   ; wide, its Vgs moves little over the span
xnib1  mb   mi   ms1  vss  sg13_hv_nmos w=6u l=1.5u     ; its area sets the offset on the pedestal; larger gates cost the filter linearity
xrib1  ms1  vss  vss  rppd w=0.5u l=40u                  ; 21 k, 0.25 V at 12 uA
xnib2  mb   mi   ms2  vss  sg13_hv_nmos w=6u l=1.5u
xrib2  ms2  vss  vss  rppd w=0.5u l=40u

* The outputs' gates follow mi through a 1.5 MHz low-pass. The regulation
* amplifier's noise drives the photodiode's capacitance and rises towards the
* clock, where the first integrator's sampling would fold it into the band.
* The filter's capacitor draws its charge from mi, whose voltage is a
* nonlinear function of the current, so it is kept small: 2 pF gave -64 dBc
* of second harmonic at 40 kHz (design notes, section 7.5).
xrf    mi   mo   vss  rppd w=0.5u l=385u                 ; 200 k
xcf    mo   vss  cap_cmim w=17.4u l=17.4u                ; 0.45 pF, so mo with the 6/1.5 um gates keeps the pole it had at 0.5 pF with 4/1 um

xn1c   in1  vcn  m1   vss  sg13_hv_nmos w=40u l=0.5u
xn1b1  m1   mo   s11  vss  sg13_hv_nmos w=6u l=1.5u
xr1b1  s11  vss  vss  rppd w=0.5u l=40u
xn1b2  m1   mo   s12  vss  sg13_hv_nmos w=6u l=1.5u
xr1b2  s12  vss  vss  rppd w=0.5u l=40u

xn2c   in2  vcn  m2   vss  sg13_hv_nmos w=20u l=0.5u
xn2b   m2   mo   s2   vss  sg13_hv_nmos w=6u l=1.5u
xr2b   s2   vss  vss  rppd w=0.5u l=40u
cw_mi  mi   vss  20f                                     ; est. wire
cw_mo  mo   vss  20f                                     ; est. wire

*------------------------------------------------------------------------------
* Power-down
*------------------------------------------------------------------------------
xpinv  pd_b pd_a vdda vdda sg13_hv_pmos w=1u   l=0.45u
xninv  pd_b pd_a vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xpdi   iin  pd_b vdda vdda sg13_hv_pmos w=4u   l=0.45u   ; photodiode at zero bias
xpdb   ib   pd_b vdda vdda sg13_hv_pmos w=1u   l=0.45u
xpdg   vg   pd_b vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xpdd   det  pd_b vdda vdda sg13_hv_pmos w=0.5u l=0.45u   ; boost armed for the release
xpda   vna  pd_a vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xpdc   vcn  pd_a vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xpdm   mi   pd_a vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xpdo   mo   pd_a vss  vss  sg13_hv_nmos w=0.5u l=0.45u
.ends input_stage
