* shifters  level shifters and phase gate at the corner supplies
*==============================================================================
* shifters.sp  Level shifter delay, reset retiming, static current
*==============================================================================
.param t0=100n tper=48.83n
.param tpd={t0+12.2n} trst={t0+2*tper+12.2n}
.param tup={360n} tdn={400n}

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
vdda   vdda   0     {vdd}
vddd   vddd   0     {vddd}
vdrv   vdrv   0     {vddd}
vama   vdda   vdda_dut 0
vamd   vddd   vddd_dut 0

*------------------------------------------------------------------------------
* Stimulus, 50 ohm and 200 ps edges
*------------------------------------------------------------------------------
vphi1  s_phi1 0 pwl(0n 0 100n 0 100.2n {vdd} 123.4n {vdd} 123.6n 0 148.83n 0 149.03n {vdd}
+ 172.23n {vdd} 172.43n 0 197.66n 0 197.86n {vdd} 221.06n {vdd} 221.26n 0 246.49n 0 246.69n {vdd}
+ 269.89n {vdd} 270.09n 0 295.32n 0 295.52n {vdd} 318.72n {vdd} 318.92n 0)
vphi2  s_phi2 0 pwl(0n 0 124.4n 0 124.6n {vdd} 147.8n {vdd} 148n 0 173.23n 0 173.43n {vdd}
+ 196.63n {vdd} 196.83n 0 222.06n 0 222.26n {vdd} 245.46n {vdd} 245.66n 0 270.89n 0 271.09n {vdd}
+ 294.29n {vdd} 294.49n 0 319.72n 0 319.92n {vdd} 343.12n {vdd} 343.32n 0)
rphi1  s_phi1 phi1  50
rphi2  s_phi2 phi2  50

vpd    s_pd   0 pwl(0 {vddd} {tpd} {vddd} {tpd+0.2n} 0)
vrst   s_rst  0 pwl(0 {vddd} {trst} {vddd} {trst+0.2n} 0)
vup    s_up   0 pwl(0 0 {tup} 0 {tup+0.2n} {vddd} {tup+20n} {vddd} {tup+20.2n} 0)
vdn    s_dn   0 pwl(0 0 {tdn} 0 {tdn+0.2n} {vdd} {tdn+20n} {vdd} {tdn+20.2n} 0)
rpd    s_pd   d_pd  50
rrst   s_rst  d_rst 50
rup    s_up   d_up  50
rdn    s_dn   din   50

* kit buffers drive the shifter inputs, as the sequencer outputs will
xbpd   pd     d_pd  vdrv 0 sg13g2_buf_1
xbrst  int_reset d_rst vdrv 0 sg13g2_buf_1
xbup   uin    d_up  vdrv 0 sg13g2_buf_1

*------------------------------------------------------------------------------
* Devices under test
*------------------------------------------------------------------------------
xlpd   vdda_dut vddd_dut 0 pd        pd_a   level_up
xlrst  vdda_dut vddd_dut 0 int_reset rst_in level_up
xlup   vdda_dut vddd_dut 0 uin       uout   level_up
xldn   vdda_dut vddd_dut 0 din       dout   level_down
xpg    vdda_dut 0 phi1 phi2 pd_a rst_in p1 p2 rst_a phase_gate

*------------------------------------------------------------------------------
* Loads
*------------------------------------------------------------------------------
cl_p1  p1     0  1p
cl_p2  p2     0  1p
cl_ra  rst_a  0  0.5p
cl_pd  pd_a   0  0.2p
cl_up  uout   0  0.1p
xkit   kit_y  dout vdrv 0 sg13g2_buf_1

.control
save v(xlup.x) v(xlup.xb) v(xlup.in_b) v(phi1) v(phi2) v(p1) v(p2) v(rst_a) v(rst_in) v(pd_a) v(uin) v(uout) v(din) v(dout)
+ i(vama) i(vamd) v(vdda) v(vddd)
tran 10p 490n
meas tran va find v(vdda) at=1n
meas tran vd find v(vddd) at=1n
let ha = va/2
let hd = vd/2
let a10 = 0.1*va
let a90 = 0.9*va

* level_up, both edges
meas tran tu_r trig v(uin) val=hd rise=1 targ v(uout) val=ha rise=1
meas tran tu_f trig v(uin) val=hd fall=1 targ v(uout) val=ha fall=1
let up_delay_ns = 1e9*max(tu_r, tu_f)
echo "up_delay_ns = $&up_delay_ns"

* level_down, both edges
meas tran td_r trig v(din) val=ha rise=1 targ v(dout) val=hd rise=1
meas tran td_f trig v(din) val=ha fall=1 targ v(dout) val=hd fall=1
let down_delay_ns = 1e9*max(td_r, td_f)
echo "down_delay_ns = $&down_delay_ns"

* phase drivers, second cycle
meas tran p1_dl trig v(phi1) val=ha rise=2 targ v(p1) val=ha rise=2
meas tran p2_dl trig v(phi2) val=ha rise=2 targ v(p2) val=ha rise=2
meas tran p1_tr trig v(p1) val=a10 rise=2 targ v(p1) val=a90 rise=2
meas tran p1_tf trig v(p1) val=a90 fall=2 targ v(p1) val=a10 fall=2
let p1_delay_ns = 1e9*p1_dl
let p2_delay_ns = 1e9*p2_dl
let p1_edge_ns = 1e9*max(p1_tr, p1_tf)
echo "p1_delay_ns = $&p1_delay_ns"
echo "p2_delay_ns = $&p2_delay_ns"
echo "p1_edge_ns = $&p1_edge_ns"

* rst_a must first fall at the phi1 fall that follows the release of rst_in
meas tran t_rin  when v(rst_in) = ha fall=1
meas tran t_rsta when v(rst_a)  = ha fall=1
meas tran t_phf  when v(phi1)   = ha fall=3
let rst_release_ok = (t_rin lt t_phf) * (t_rsta gt t_phf) * (t_rsta lt t_phf + 2e-9)
echo "rst_release_ok = $&rst_release_ok"

* static current in power-down and after release, clocks stopped
meas tran ia_pd avg i(vama) from=60n to=95n
meas tran id_pd avg i(vamd) from=60n to=95n
meas tran ia_on avg i(vama) from=440n to=485n
meas tran id_on avg i(vamd) from=440n to=485n
let idd_static_na = 1e9*max(abs(ia_pd) + abs(id_pd), abs(ia_on) + abs(id_on))
echo "idd_static_na = $&idd_static_na"
rusage all
.endc
.end
