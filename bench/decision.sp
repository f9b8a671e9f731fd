* decision  comparator and DAC from phase clocks, +-0.5 uA input
*==============================================================================
* decision.sp  Decision delay and DAC settling after the fall of phi2
*==============================================================================
.param tper=48.83n isig=0.5u ijunk=10u
.param trst={20n+2*tper+12n}

*------------------------------------------------------------------------------
* Supplies, with ammeters on the blocks under test
*------------------------------------------------------------------------------
vdda   vdda   0     {vdd}
vddd   vddd   0     {vddd}
vamc   vdda   vdda_cmp 0
vamd   vdda   vdda_dac 0
vxn    vx     0     1.0

*------------------------------------------------------------------------------
* Phase clocks and controls, 50 ohm and 200 ps edges
*------------------------------------------------------------------------------
vphi1  s_phi1 0 pwl(0n 0 20n 0 20.2n {vdd} 43.4n {vdd} 43.6n 0 68.83n 0 69.03n {vdd} 92.23n {vdd}
+ 92.43n 0 117.66n 0 117.86n {vdd} 141.06n {vdd} 141.26n 0 166.49n 0 166.69n {vdd} 189.89n {vdd}
+ 190.09n 0 215.32n 0 215.52n {vdd} 238.72n {vdd} 238.92n 0 264.15n 0 264.35n {vdd}
+ 287.55n {vdd} 287.75n 0 312.98n 0 313.18n {vdd} 336.38n {vdd} 336.58n 0 361.81n 0
+ 362.01n {vdd} 385.21n {vdd} 385.41n 0 410.64n 0 410.84n {vdd} 434.04n {vdd} 434.24n 0
+ 459.47n 0 459.67n {vdd} 482.87n {vdd} 483.07n 0 508.3n 0 508.5n {vdd} 531.7n {vdd}
+ 531.9n 0 557.13n 0 557.33n {vdd} 580.53n {vdd} 580.73n 0)
vphi2  s_phi2 0 pwl(0n 0 44.4n 0 44.6n {vdd} 67.8n {vdd} 68n 0 93.23n 0 93.43n {vdd} 116.63n {vdd}
+ 116.83n 0 142.06n 0 142.26n {vdd} 165.46n {vdd} 165.66n 0 190.89n 0 191.09n {vdd}
+ 214.29n {vdd} 214.49n 0 239.72n 0 239.92n {vdd} 263.12n {vdd} 263.32n 0 288.55n 0
+ 288.75n {vdd} 311.95n {vdd} 312.15n 0 337.38n 0 337.58n {vdd} 360.78n {vdd} 360.98n 0
+ 386.21n 0 386.41n {vdd} 409.61n {vdd} 409.81n 0 435.04n 0 435.24n {vdd} 458.44n {vdd}
+ 458.64n 0 483.87n 0 484.07n {vdd} 507.27n {vdd} 507.47n 0 532.7n 0 532.9n {vdd}
+ 556.1n {vdd} 556.3n 0 581.53n 0 581.73n {vdd} 604.93n {vdd} 605.13n 0)
vrst   s_rst  0 pwl(0 {vdd} {trst} {vdd} {trst+0.2n} 0)
vpd    s_pd   0 0
rphi1  s_phi1 phi1   50
rphi2  s_phi2 phi2   50
rrst   s_rst  rst_in 50
rpd    s_pd   pd_a   50

*------------------------------------------------------------------------------
* Blocks
*------------------------------------------------------------------------------
xbias  vdda 0 pd_a ib_in ib_i1 ib_i2 ib_dac ib_cmp bias
xpg    vdda 0 phi1 phi2 pd_a rst_in p1 p2 rst_a phase_gate
xcmp   vdda_cmp 0 p2 rst_a pd_a cin bit bit_b ib_cmp comparator
xdac   vdda_dac 0 pd_a bit bit_b dac1 dac2 dump ib_dac dac
xld    vdda vddd 0 bit bit_d level_down

*------------------------------------------------------------------------------
* Stand-in for the copy output of the second integrator
*------------------------------------------------------------------------------
* The copy is junk of the opposite sign for most of phi1 and settles to
* +-isig before phi2, alternating every cycle.
isig   vx     cin pwl(0n 0 20n 0 21n {-ijunk} 37n {-ijunk} 38n {isig} 68.83n {isig} 69.83n {ijunk} 85.83n {ijunk}
+ 86.83n {-isig} 117.66n {-isig} 118.66n {-ijunk} 134.66n {-ijunk} 135.66n {isig} 166.49n {isig}
+ 167.49n {ijunk} 183.49n {ijunk} 184.49n {-isig} 215.32n {-isig} 216.32n {-ijunk} 232.32n {-ijunk}
+ 233.32n {isig} 264.15n {isig} 265.15n {ijunk} 281.15n {ijunk} 282.15n {-isig} 312.98n {-isig}
+ 313.98n {-ijunk} 329.98n {-ijunk} 330.98n {isig} 361.81n {isig} 362.81n {ijunk} 378.81n {ijunk}
+ 379.81n {-isig} 410.64n {-isig} 411.64n {-ijunk} 427.64n {-ijunk} 428.64n {isig} 459.47n {isig}
+ 460.47n {ijunk} 476.47n {ijunk} 477.47n {-isig} 508.3n {-isig} 509.3n {-ijunk} 525.3n {-ijunk} 526.3n {isig}
+ 557.13n {isig} 558.13n {ijunk} 574.13n {ijunk} 575.13n {-isig} 605.96n {-isig})
rsig   vx     cin   1meg
csig   cin    0     50f

*------------------------------------------------------------------------------
* Loads
*------------------------------------------------------------------------------
va1    vx     dac1  0
va2    vx     dac2  0
vadu   vx     dump  0
cl_p1  p1     0     1p
cl_p2  p2     0     1p
cl_ra  rst_a  0     0.5p
xkit   kit_y  bit_d vddd 0 sg13g2_buf_1
vaib   ib_in  vx    0
vai1   ib_i1  vx    0
vai2   ib_i2  vx    0

.control
save v(vdda) v(p2) v(bit) v(bit_b) v(cin) i(va1) i(va2) i(vamc) i(vamd) v(bit_d)
tran 10p 630n
meas tran va find v(vdda) at=1n
let ha = va/2
let idac1 = -i(va1)
let idac2 = -i(va2)

* decisions 3 to 12 follow the release of reset
let nok = 0
let worst = 0
let worst_bit = 0
let k = 3
while k le 12
  meas tran tf when v(p2)=ha fall=$&k
  let tlv = tf + 20n
  meas tran lvl find idac1 at=$&tlv
  let want = (k - 1) % 2 eq 0
  let tchk = tf + 20n
  meas tran bv find v(bit) at=$&tchk
  let got = bv gt ha
  let nok = nok + (got eq want)
  meas tran tb when v(bit)=ha cross=1 from=$&tf
  let worst_bit = max(worst_bit, tb - tf)
  let err1 = abs(idac1 - lvl) - 0.001*abs(lvl)
  let tend = tf + 15n
  meas tran ts when err1=0 fall=last from=$&tf to=$&tend
  let worst = max(worst, ts - tf)
  let k = k + 1
end
let decide_ns = 1e9*worst_bit
let dac_settle_ns = 1e9*worst
let bit_ok = nok eq 10
echo "decide_ns = $&decide_ns"
echo "dac_settle_ns = $&dac_settle_ns"
echo "bit_ok = $&bit_ok"
rusage all
.endc
.end
