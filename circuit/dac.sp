*==============================================================================
* dac.sp  Feedback DAC, switched 25 uA and 12.5 uA units
*==============================================================================
.subckt dac vdda vss pd_a bit bit_b dac1 dac2 dump ib

*------------------------------------------------------------------------------
* Reference diode, 10 uA
*------------------------------------------------------------------------------
* The level-shift resistor puts the cascode gates 0.5 V below the mirror
* gates, so the bottom devices of every branch run at the same Vds.
xpd    dm    gp    sd    vdda sg13_hv_pmos w=2u   l=3u  m=8     ; eight 1.25 uA cells
xrd    vdda  sd    vss   rppd w=0.5u l=309u m=8                 ; 160 k a cell, 0.2 V
xpcd   gp    ib    dm    vdda sg13_hv_pmos w=2u   l=0.5u m=8
xrls   gp    ib    vss   rppd w=0.5u l=97u                      ; 50 k, 0.5 V at 10 uA
cw_gp  gp    vss   30f                                          ; est. wire
cw_ib  ib    vss   30f                                          ; est. wire

*------------------------------------------------------------------------------
* 25 uA unit, ten 2.5 uA sub-units
*------------------------------------------------------------------------------
* Sub-units 0 to 8 make the 22.5 uA level. Sub-unit 9 is turned round to
* sink, so the -2.5 uA level comes from the same unit.
xp1_0  m1    gp    s1_0  vdda sg13_hv_pmos w=2u   l=3u  m=2
xr1_0  vdda  s1_0  vss   rppd w=0.5u l=309u m=2
xp1_1  m1    gp    s1_1  vdda sg13_hv_pmos w=2u   l=3u  m=2
xr1_1  vdda  s1_1  vss   rppd w=0.5u l=309u m=2
xp1_2  m1    gp    s1_2  vdda sg13_hv_pmos w=2u   l=3u  m=2
xr1_2  vdda  s1_2  vss   rppd w=0.5u l=309u m=2
xp1_3  m1    gp    s1_3  vdda sg13_hv_pmos w=2u   l=3u  m=2
xr1_3  vdda  s1_3  vss   rppd w=0.5u l=309u m=2
xp1_4  m1    gp    s1_4  vdda sg13_hv_pmos w=2u   l=3u  m=2
xr1_4  vdda  s1_4  vss   rppd w=0.5u l=309u m=2
xp1_5  m1    gp    s1_5  vdda sg13_hv_pmos w=2u   l=3u  m=2
xr1_5  vdda  s1_5  vss   rppd w=0.5u l=309u m=2
xp1_6  m1    gp    s1_6  vdda sg13_hv_pmos w=2u   l=3u  m=2
xr1_6  vdda  s1_6  vss   rppd w=0.5u l=309u m=2
xp1_7  m1    gp    s1_7  vdda sg13_hv_pmos w=2u   l=3u  m=2
xr1_7  vdda  s1_7  vss   rppd w=0.5u l=309u m=2
xp1_8  m1    gp    s1_8  vdda sg13_hv_pmos w=2u   l=3u  m=2
xr1_8  vdda  s1_8  vss   rppd w=0.5u l=309u m=2
xp1_9  m1t   gp    s1_9  vdda sg13_hv_pmos w=2u   l=3u  m=2
xr1_9  vdda  s1_9  vss   rppd w=0.5u l=309u m=2

xpc1   c1    ib    m1    vdda sg13_hv_pmos w=2u   l=0.5u m=18
xpc1t  t1    ib    m1t   vdda sg13_hv_pmos w=2u   l=0.5u m=2

* turn-round of sub-unit 9
xnd1   t1    t1    sn1d  vss  sg13_hv_nmos w=2.5u l=4u  m=2     ; t1 near 1.0 V, the level of dac1
xrn1d  sn1d  vss   vss   rppd w=0.5u l=309u m=2
xno1   o1    t1    sn1o  vss  sg13_hv_nmos w=2.5u l=4u  m=2
xrn1o  sn1o  vss   vss   rppd w=0.5u l=309u m=2

* steering
xs1a   c1    bit   dac1  vss  sg13_hv_nmos w=2u   l=0.45u
xs1b   c1    bit_b dump  vss  sg13_hv_nmos w=2u   l=0.45u
xs1c   dac1  bit_b o1    vss  sg13_hv_nmos w=0.5u l=0.45u
xs1d   dump  bit   o1    vss  sg13_hv_nmos w=0.5u l=0.45u
cw_c1  c1    vss   5f                                           ; est. wire
cw_t1  t1    vss   5f                                           ; est. wire

*------------------------------------------------------------------------------
* 12.5 uA unit, ten 1.25 uA sub-units
*------------------------------------------------------------------------------
xp2_0  m2    gp    s2_0  vdda sg13_hv_pmos w=2u   l=3u
xr2_0  vdda  s2_0  vss   rppd w=0.5u l=309u
xp2_1  m2    gp    s2_1  vdda sg13_hv_pmos w=2u   l=3u
xr2_1  vdda  s2_1  vss   rppd w=0.5u l=309u
xp2_2  m2    gp    s2_2  vdda sg13_hv_pmos w=2u   l=3u
xr2_2  vdda  s2_2  vss   rppd w=0.5u l=309u
xp2_3  m2    gp    s2_3  vdda sg13_hv_pmos w=2u   l=3u
xr2_3  vdda  s2_3  vss   rppd w=0.5u l=309u
xp2_4  m2    gp    s2_4  vdda sg13_hv_pmos w=2u   l=3u
xr2_4  vdda  s2_4  vss   rppd w=0.5u l=309u
xp2_5  m2    gp    s2_5  vdda sg13_hv_pmos w=2u   l=3u
xr2_5  vdda  s2_5  vss   rppd w=0.5u l=309u
xp2_6  m2    gp    s2_6  vdda sg13_hv_pmos w=2u   l=3u
xr2_6  vdda  s2_6  vss   rppd w=0.5u l=309u
xp2_7  m2    gp    s2_7  vdda sg13_hv_pmos w=2u   l=3u
xr2_7  vdda  s2_7  vss   rppd w=0.5u l=309u
xp2_8  m2    gp    s2_8  vdda sg13_hv_pmos w=2u   l=3u
xr2_8  vdda  s2_8  vss   rppd w=0.5u l=309u
xp2_9  m2t   gp    s2_9  vdda sg13_hv_pmos w=2u   l=3u
xr2_9  vdda  s2_9  vss   rppd w=0.5u l=309u

xpc2   c2    ib    m2    vdda sg13_hv_pmos w=2u   l=0.5u m=9
xpc2t  t2    ib    m2t   vdda sg13_hv_pmos w=2u   l=0.5u

xnd2   t2    t2    sn2d  vss  sg13_hv_nmos w=2.5u l=4u
xrn2d  sn2d  vss   vss   rppd w=0.5u l=309u
xno2   o2    t2    sn2o  vss  sg13_hv_nmos w=2.5u l=4u
xrn2o  sn2o  vss   vss   rppd w=0.5u l=309u

xs2a   c2    bit   dac2  vss  sg13_hv_nmos w=1u   l=0.45u
xs2b   c2    bit_b dump  vss  sg13_hv_nmos w=1u   l=0.45u
xs2c   dac2  bit_b o2    vss  sg13_hv_nmos w=0.5u l=0.45u
xs2d   dump  bit   o2    vss  sg13_hv_nmos w=0.5u l=0.45u
cw_c2  c2    vss   5f                                           ; est. wire
cw_t2  t2    vss   5f                                           ; est. wire

*------------------------------------------------------------------------------
* Power-down
*------------------------------------------------------------------------------
xpbp   pd_b  pd_a  vdda vdda sg13_hv_pmos w=1u   l=0.45u
xpbn   pd_b  pd_a  vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xogp   gp    pd_b  vdda vdda sg13_hv_pmos w=1u   l=0.45u
xoib   ib    pd_b  vdda vdda sg13_hv_pmos w=1u   l=0.45u
xot1   t1    pd_a  vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xot2   t2    pd_a  vss  vss  sg13_hv_nmos w=0.5u l=0.45u
.ends dac
