*==============================================================================
* hv_nor2.sp  Two-input NOR on VDDA, thick-oxide devices
*==============================================================================
.subckt hv_nor2 y a b vdda vss
xpa m a vdda vdda sg13_hv_pmos w=2u   l=0.45u
xpb y b m    vdda sg13_hv_pmos w=2u   l=0.45u
xna y a vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xnb y b vss  vss  sg13_hv_nmos w=0.5u l=0.45u
.ends hv_nor2
