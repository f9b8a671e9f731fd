*==============================================================================
* integrator2.sp  Second SI integrator, cascode copiers of 30 uA
*==============================================================================
.subckt integrator2 vdda vss phi1 phi2 rst_a pd_a in out2 dump ib

* Same structure as integrator1 at half the current and half the
* capacitance, so x sits at the same voltage and tau is unchanged. The
* shared dump node comes from integrator1.

* local bias from the 10 uA sink
xpref  ib   ib   sref vdda sg13_hv_pmos w=1.33u l=1u
xrref  vdda sref vss  rppd w=0.5u l=58u                ; 30 k, 0.3 V of degeneration
xpoff  ib   pd_b vdda vdda sg13_hv_pmos w=1u l=0.45u

* copier sources into x, 2 x 30 uA
xpja   x    ib   sja  vdda sg13_hv_pmos w=4u l=1u
xrja   vdda sja  vss  rppd w=1.5u l=58u
xpjb   x    ib   sjb  vdda sg13_hv_pmos w=4u l=1u
xrjb   vdda sjb  vss  rppd w=1.5u l=58u

* conveyor and its 10 uA source
xpcv   y    ib   scv  vdda sg13_hv_pmos w=1.33u l=1u
xrcv   vdda scv  vss  rppd w=0.5u l=58u
xmcv   y    vcn  x    vss  sg13_hv_nmos w=40u l=1u     ; near weak inversion, low saturation voltage at 16 uA

* memory transistors and storage
xma    x    ga   vss  vss  sg13_hv_nmos w=2u l=2u
xca    ga   vss  cap_cmim w=11.3u l=11.3u              ; 0.19 pF
xmb    x    gb   vss  vss  sg13_hv_nmos w=2u l=2u
xcb    gb   vss  cap_cmim w=11.3u l=11.3u

* memory switches with dummies
xsa    y    sa   ga   vss  sg13_hv_nmos w=0.6u l=0.45u
xda    ga   sa_b ga   vss  sg13_hv_nmos w=0.45u l=0.45u
xsb    y    sb   gb   vss  sg13_hv_nmos w=0.6u l=0.45u
xdb    gb   sb_b gb   vss  sg13_hv_nmos w=0.45u l=0.45u

* input steering
xsx    in   st   x    vss  sg13_hv_nmos w=2u l=0.45u
xsd    in   st_b dump vss  sg13_hv_nmos w=2u l=0.45u

* copy of copier a for the comparator, valid in phi2
xmc    out2 ga   vss  vss  sg13_hv_nmos w=1u l=2u      ; half the state, so the comparator sees up to 10 uA
xpc    out2 ib   sc   vdda sg13_hv_pmos w=2.33u l=1u   ; removes half of 35 uA
xrc    vdda sc   vss  rppd w=0.875u l=58u

* conveyor gate
xpvc   vcn  ib   svc  vdda sg13_hv_pmos w=1.33u l=1u
xrvc   vdda svc  vss  rppd w=0.5u l=58u
xmvr   vcn  vcn  vx   vss  sg13_hv_nmos w=40u l=1u     ; conveyor replica at its density
xmvx   vx   vx   vss  vss  sg13_hv_nmos w=3.5u l=2u    ; x near 0.94 V, below the memory's gate at 16 uA

* power-down clamps
xnpx   x    pd_a vss  vss  sg13_hv_nmos w=0.5u l=0.45u   ; x has only off devices in power-down
xnpy   y    pd_a vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xnpv   vcn  pd_a vss  vss  sg13_hv_nmos w=0.5u l=0.45u

* phase logic
xipd   pd_b pd_a  vdda vss hv_inv
xor1   sa_b phi1  rst_a vdda vss hv_nor2
xia    sa   sa_b  vdda vss hv_inv
xor2   sb_b phi2  rst_a vdda vss hv_nor2
xib    sb   sb_b  vdda vss hv_inv
xi1    p1_b phi1  vdda vss hv_inv
xi2    p1_d p1_b  vdda vss hv_inv
xi3    p1_e p1_d  vdda vss hv_inv
xor3   st   p1_e  rst_a vdda vss hv_nor2
xis    st_b st    vdda vss hv_inv

* estimated wire loads
cw_x   x    vss 30f
cw_y   y    vss 10f
cw_in  in   vss 30f
.ends integrator2
