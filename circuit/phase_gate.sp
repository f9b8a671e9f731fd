*==============================================================================
* phase_gate.sp  Power-down gating, phase drivers, reset retiming
*==============================================================================
.subckt phase_gate vdda vss phi1 phi2 pd_a rst_in p1 p2 rst_a

*------------------------------------------------------------------------------
* Power-down complement
*------------------------------------------------------------------------------
xpdp  pd_b  pd_a  vdda vdda sg13_hv_pmos w=2u   l=0.45u
xpdn  pd_b  pd_a  vss  vss  sg13_hv_nmos w=1u   l=0.45u

*------------------------------------------------------------------------------
* Phase 1 gate and driver
*------------------------------------------------------------------------------
xg1pa g1    phi1  vdda vdda sg13_hv_pmos w=2u   l=0.45u
xg1pb g1    pd_b  vdda vdda sg13_hv_pmos w=2u   l=0.45u
xg1na g1    phi1  g1s  vss  sg13_hv_nmos w=2u   l=0.45u
xg1nb g1s   pd_b  vss  vss  sg13_hv_nmos w=2u   l=0.45u

xd1ap d1a   g1    vdda vdda sg13_hv_pmos w=6u   l=0.45u
xd1an d1a   g1    vss  vss  sg13_hv_nmos w=3u   l=0.45u
xd1bp d1b   d1a   vdda vdda sg13_hv_pmos w=20u  l=0.45u
xd1bn d1b   d1a   vss  vss  sg13_hv_nmos w=10u  l=0.45u
xd1cp p1    d1b   vdda vdda sg13_hv_pmos w=64u  l=0.45u  ; 1 pF of switch gates, 200 ps edges
xd1cn p1    d1b   vss  vss  sg13_hv_nmos w=32u  l=0.45u

*------------------------------------------------------------------------------
* Phase 2 gate and driver, a copy of phase 1 for matched delay
*------------------------------------------------------------------------------
xg2pa g2    phi2  vdda vdda sg13_hv_pmos w=2u   l=0.45u
xg2pb g2    pd_b  vdda vdda sg13_hv_pmos w=2u   l=0.45u
xg2na g2    phi2  g2s  vss  sg13_hv_nmos w=2u   l=0.45u
xg2nb g2s   pd_b  vss  vss  sg13_hv_nmos w=2u   l=0.45u

xd2ap d2a   g2    vdda vdda sg13_hv_pmos w=6u   l=0.45u
xd2an d2a   g2    vss  vss  sg13_hv_nmos w=3u   l=0.45u
xd2bp d2b   d2a   vdda vdda sg13_hv_pmos w=20u  l=0.45u
xd2bn d2b   d2a   vss  vss  sg13_hv_nmos w=10u  l=0.45u
xd2cp p2    d2b   vdda vdda sg13_hv_pmos w=64u  l=0.45u
xd2cn p2    d2b   vss  vss  sg13_hv_nmos w=32u  l=0.45u

*------------------------------------------------------------------------------
* Reset retiming
*------------------------------------------------------------------------------
* State q follows rst_in or pd_a while phi1 is low and can only be set while
* phi1 is high, so rst_a falls at the first fall of phi1 after the release.
* qb = not(rst_in or pd_a or (q and phi1))
xrpa  qb    q     rpm  vdda sg13_hv_pmos w=3u   l=0.45u
xrpb  qb    phi1  rpm  vdda sg13_hv_pmos w=3u   l=0.45u
xrpc  rpm   pd_a  rpr  vdda sg13_hv_pmos w=3u   l=0.45u
xrpd  rpr   rst_in vdda vdda sg13_hv_pmos w=3u  l=0.45u
xrna  qb    rst_in vss vss  sg13_hv_nmos w=1u   l=0.45u
xrnb  qb    pd_a  vss  vss  sg13_hv_nmos w=1u   l=0.45u
xrnc  qb    q     rns  vss  sg13_hv_nmos w=1u   l=0.45u
xrnd  rns   phi1  vss  vss  sg13_hv_nmos w=1u   l=0.45u

xqp   q     qb    vdda vdda sg13_hv_pmos w=2u   l=0.45u
xqn   q     qb    vss  vss  sg13_hv_nmos w=1u   l=0.45u
xrap  ra    q     vdda vdda sg13_hv_pmos w=6u   l=0.45u
xran  ra    q     vss  vss  sg13_hv_nmos w=3u   l=0.45u
xrbp  rst_a ra    vdda vdda sg13_hv_pmos w=20u  l=0.45u
xrbn  rst_a ra    vss  vss  sg13_hv_nmos w=10u  l=0.45u

*------------------------------------------------------------------------------
* Estimated wire loads
*------------------------------------------------------------------------------
cw_g1 g1    vss  5f
cw_g2 g2    vss  5f
cw_q  q     vss  5f
cw_p1 p1    vss  50f
cw_p2 p2    vss  50f
cw_ra rst_a vss  50f
.ends phase_gate
