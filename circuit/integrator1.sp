*==============================================================================
* integrator1.sp  First SI integrator, cascode copiers of 60 uA
*==============================================================================
.subckt integrator1 vdda vss phi1 phi2 rst_a pd_a in out1 dump ib

* The two memory transistors share the summing node x and one grounded-gate
* conveyor (mcv), whose drain y is switched onto the gate of the copier that
* samples. x therefore stays at the same voltage in both phases, so neither
* memory sees a drain step between sampling and holding, and the bias
* currents cancel exactly in the integrator's difference equation.

* local bias from the 10 uA sink
xpref  ib   ib   sref vdda sg13_hv_pmos w=1.33u l=1u   ; same density as every source below
xrref  vdda sref vss  rppd w=0.5u l=58u                ; 30 k, 0.3 V of degeneration
xpoff  ib   pd_b vdda vdda sg13_hv_pmos w=1u l=0.45u   ; power-down pull-up of the gate line

* copier sources into x, 2 x 60 uA
xpja   x    ib   sja  vdda sg13_hv_pmos w=8u l=1u
xrja   vdda sja  vss  rppd w=3u l=58u
xpjb   x    ib   sjb  vdda sg13_hv_pmos w=8u l=1u
xrjb   vdda sjb  vss  rppd w=3u l=58u

* conveyor and its 20 uA source
xpcv   y    ib   scv  vdda sg13_hv_pmos w=2.67u l=1u
xrcv   vdda scv  vss  rppd w=1u l=58u
xmcv   y    vcn  x    vss  sg13_hv_nmos w=20u l=1u     ; gm/I near 10 keeps its pole above the loop's crossover

* memory transistors and storage
xma    x    ga   vss  vss  sg13_hv_nmos w=4u l=2u      ; overdrive near 0.8 V, gm 180 uS at 70 uA
xca    ga   vss  cap_cmim w=16u l=16u                  ; 0.38 pF, tau near 2.5 ns with gm
xmb    x    gb   vss  vss  sg13_hv_nmos w=4u l=2u
xcb    gb   vss  cap_cmim w=16u l=16u

* memory switches with dummies
* Each copier settles through its switch (near 5 k at 1.2 um, by hand) into 0.38 pF;
* at 0.6 um the extracted block lost 0.31 % a cycle at tt (design notes 2.18).
* A dummy's gate is its switch's gate inverted, so its channel forms only
* after the switch has opened, from the charge that the switch left on the
* storage node.
xsa    y    sa   ga   vss  sg13_hv_nmos w=1.2u l=0.45u
xda    ga   sa_d ga   vss  sg13_hv_nmos w=0.6u l=0.45u   ; half size for an even split (design notes 2.29)
xsb    y    sb   gb   vss  sg13_hv_nmos w=1.2u l=0.45u
xdb    gb   sb_d gb   vss  sg13_hv_nmos w=0.6u l=0.45u

* input steering
xsx    in   st   x    vss  sg13_hv_nmos w=2u l=0.45u
xsd    in   st_b dump vss  sg13_hv_nmos w=2u l=0.45u

* output copy of copier b, c1 = 0.1574
xmc    out1 gb   vss  vss  sg13_hv_nmos w=0.63u l=2u
xpc    out1 ib   sc   vdda sg13_hv_pmos w=1.47u l=1u   ; removes c1 x 70 uA
xrc    vdda sc   vss  rppd w=0.55u l=58u

* conveyor gate, x held at the drop of mvx
xpvc   vcn  ib   svc  vdda sg13_hv_pmos w=1.33u l=1u
xrvc   vdda svc  vss  rppd w=0.5u l=58u
xmvr   vcn  vcn  vx   vss  sg13_hv_nmos w=10u l=1u     ; conveyor replica at its density
xmvx   vx   vx   vss  vss  sg13_hv_nmos w=3.5u l=2u    ; x near 0.94 V, keeps the conveyor 0.19 V out of triode at 47.5 uA

* dump node, a copier that always samples
xpdj   dump ib   sdj  vdda sg13_hv_pmos w=8u l=1u
xrdj   vdda sdj  vss  rppd w=3u l=58u
xpdc   yd   ib   sdc  vdda sg13_hv_pmos w=2.67u l=1u
xrdc   vdda sdc  vss  rppd w=1u l=58u
xmdc   yd   vcn  dump vss  sg13_hv_nmos w=20u l=1u
xmd    dump yd   vss  vss  sg13_hv_nmos w=8u l=2u      ; takes 76 to 114 uA, the whole of phi2's inputs
xcd    yd   vss  cap_cmim w=16u l=16u

* power-down clamps
* x and dump are left with only off devices in power-down, so they are tied
* low. The input and the second integrator reach dump through the steering.
xnpx   x    pd_a vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xnpm   dump pd_a vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xnpy   y    pd_a vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xnpv   vcn  pd_a vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xnpd   yd   pd_a vss  vss  sg13_hv_nmos w=0.5u l=0.45u

* phase logic
xipd   pd_b pd_a  vdda vss hv_inv
xor1   sa_b phi1  rst_a vdda vss hv_nor2
xia    sa   sa_b  vdda vss hv_inv                      ; switch driver
xiad   sa_d sa    vdda vss hv_inv                      ; dummy clock, after the switch opens
xor2   sb_b phi2  rst_a vdda vss hv_nor2
xib    sb   sb_b  vdda vss hv_inv
xibd   sb_d sb    vdda vss hv_inv
xi1    p1_b phi1  vdda vss hv_inv
xi2    p1_d p1_b  vdda vss hv_inv
xi3    p1_e p1_d  vdda vss hv_inv                      ; delays steering past the memory switch
xor3   st   p1_e  rst_a vdda vss hv_nor2
xis    st_b st    vdda vss hv_inv
.ends integrator1
