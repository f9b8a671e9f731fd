*==============================================================================
* level_up.sp  VDDD to VDDA level shifter
*==============================================================================
.subckt level_up vdda vddd vss in out

* input complement
xinv  in_b in   vddd vss  sg13g2_inv_2

* pull-downs
xna   xb   in   vss  vss  sg13_hv_nmos w=12u  l=0.45u  ; 1.08 V of gate drive at -40 C
xnb   x    in_b vss  vss  sg13_hv_nmos w=12u  l=0.45u

* Weak cross-coupled keepers hold the state. The strong pull-ups are cut off
* by the output once a node has switched, so the pull-downs only ever fight
* a keeper.
xpka  xb   x    vdda vdda sg13_hv_pmos w=0.5u l=1.5u
xpkb  x    xb   vdda vdda sg13_hv_pmos w=0.5u l=1.5u

* strong pull-ups
xpa1  pa   x    vdda vdda sg13_hv_pmos w=5u   l=0.45u
xpa2  xb   ob   pa   vdda sg13_hv_pmos w=5u   l=0.45u
xpb1  pb   xb   vdda vdda sg13_hv_pmos w=5u   l=0.45u
xpb2  x    out  pb   vdda sg13_hv_pmos w=5u   l=0.45u

* output inverters
xpo   out  xb   vdda vdda sg13_hv_pmos w=6u   l=0.45u
xno   out  xb   vss  vss  sg13_hv_nmos w=3u   l=0.45u
xpob  ob   out  vdda vdda sg13_hv_pmos w=1u   l=0.45u
xnob  ob   out  vss  vss  sg13_hv_nmos w=0.5u l=0.45u

cw_x  x    vss  2f                                      ; est. wire
cw_xb xb   vss  2f                                      ; est. wire
.ends level_up
