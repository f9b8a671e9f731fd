*==============================================================================
* hv_inv.sp  Inverter on VDDA, thick-oxide devices
*==============================================================================
.subckt hv_inv y a vdda vss
xp y a vdda vdda sg13_hv_pmos w=1u   l=0.45u
xn y a vss  vss  sg13_hv_nmos w=0.5u l=0.45u
.ends hv_inv
