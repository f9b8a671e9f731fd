*==============================================================================
* level_down.sp  VDDA to VDDD level shifter
*==============================================================================
.subckt level_down vdda vddd vss in out

* Thick-oxide inverter on VDDD. A VDDA-level gate keeps the PMOS hard off
* when the input is high, so no static current flows.
xpi   mid  in   vddd vddd sg13_hv_pmos w=3u   l=0.4u
xni   mid  in   vss  vss  sg13_hv_nmos w=1u   l=0.45u

* kit inverter restores edges
xout  out  mid  vddd vss  sg13g2_inv_1

cw_m  mid  vss  2f                                      ; est. wire
.ends level_down
