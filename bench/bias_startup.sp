bias_startup: reference wake-up from a long power-down
*==============================================================================
* bias_startup.sp  Bias wake-up into consumer diodes
*==============================================================================
.param trel=1u
.csparam trel={trel}

*------------------------------------------------------------------------------
* Supplies and power-down drive
*------------------------------------------------------------------------------
vdda   vdda   0 {vdd}
vbias  vdda   vddb 0
vpd    pds    0 pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)
rpd    pds    pd_a 50
vpdb   pdbs   0 pwl(0 0 {trel} 0 {trel+0.2n} {vdd})
rpdb   pdbs   pd_b 50

xdut   vddb 0 pd_a ib_in ib_i1 ib_i2 ib_dac ib_cmp bias

*------------------------------------------------------------------------------
* Stand-in consumer diodes
*------------------------------------------------------------------------------
.subckt consumer vdda ib pd_b
xpd    ib   ib   src  vdda sg13_hv_pmos w=1.33u l=1u
xrd    vdda src  vdda rppd w=0.5u l=58u
xpu    ib   pd_b vdda vdda sg13_hv_pmos w=1u l=0.45u
.ends consumer

vam_in  c_in  ib_in  0
vam_i1  c_i1  ib_i1  0
vam_i2  c_i2  ib_i2  0
vam_dac c_dac ib_dac 0
vam_cmp c_cmp ib_cmp 0
xc_in   vdda c_in  pd_b consumer
xc_i1   vdda c_i1  pd_b consumer
xc_i2   vdda c_i2  pd_b consumer
xc_dac  vdda c_dac pd_b consumer
xc_cmp  vdda c_cmp pd_b consumer

.control
save i(vbias) i(vam_in) i(vam_i1) i(vam_i2) i(vam_dac) i(vam_cmp) v(xdut.dac_src) v(ib_dac)
tran 1n 5u

*------------------------------------------------------------------------------
* Power-down and active current
*------------------------------------------------------------------------------
meas tran idd_pd avg i(vbias) from=0.2u to=0.9u
meas tran idd_core avg i(vbias) from=4.5u to=5u
meas tran i_in  avg i(vam_in)  from=4.5u to=5u
meas tran i_i1  avg i(vam_i1)  from=4.5u to=5u
meas tran i_i2  avg i(vam_i2)  from=4.5u to=5u
meas tran i_dac avg i(vam_dac) from=4.5u to=5u
meas tran i_cmp avg i(vam_cmp) from=4.5u to=5u
meas tran v_dac avg v(ib_dac)  from=4.5u to=5u

*------------------------------------------------------------------------------
* Settling to 1 % of final
*------------------------------------------------------------------------------
let t = time - 1u
let s_in  = vecmax((abs(i(vam_in)  - i_in)  gt 0.01*i_in)  * t)
let s_i1  = vecmax((abs(i(vam_i1)  - i_i1)  gt 0.01*i_i1)  * t)
let s_i2  = vecmax((abs(i(vam_i2)  - i_i2)  gt 0.01*i_i2)  * t)
let s_dac = vecmax((abs(i(vam_dac) - i_dac) gt 0.01*i_dac) * t)
let s_cmp = vecmax((abs(i(vam_cmp) - i_cmp) gt 0.01*i_cmp) * t)
let s_all = s_in
let s_all = (s_i1  gt s_all) * s_i1  + (s_i1  le s_all) * s_all
let s_all = (s_i2  gt s_all) * s_i2  + (s_i2  le s_all) * s_all
let s_all = (s_dac gt s_all) * s_dac + (s_dac le s_all) * s_all
let s_all = (s_cmp gt s_all) * s_cmp + (s_cmp le s_all) * s_all

let iref_ua   = i_dac * 1e6
let settle_us = s_dac * 1e6
let all_us    = s_all * 1e6
let pd_ua     = idd_pd * 1e6
let total_ua  = (idd_core + i_in + i_i1 + i_i2 + i_dac + i_cmp) * 1e6
echo "iref_ua = $&iref_ua"
echo "settle_us = $&settle_us"
echo "settle_all_us = $&all_us"
echo "idd_pd_ua = $&pd_ua"
echo "idd_ua = $&total_ua"
let in_ua  = i_in * 1e6
let i1_ua  = i_i1 * 1e6
let i2_ua  = i_i2 * 1e6
let cmp_ua = i_cmp * 1e6
echo "ib_in_ua = $&in_ua"
echo "ib_i1_ua = $&i1_ua"
echo "ib_i2_ua = $&i2_ua"
echo "ib_cmp_ua = $&cmp_ua"
echo "v_ib_dac = $&v_dac"

* waves for the datasheet's wake-up plot, already saved
echo "$&trel" > bias_startup_release.txt
wrdata bias_startup_out.txt i(vam_in) i(vam_i1) i(vam_i2) i(vam_dac) i(vam_cmp)
rusage all
.endc
.end
