* comparator_reset  output latch at the release of reset, 1 held in the tracking latch
*==============================================================================
* comparator_reset.sp  Comparator output latch across the release of reset
*==============================================================================
.param tper=48.83n tph=23.4n tgap=1n tfirst=500n
.param iforce=4u isig=4u ijunk=10u
.param c4={tfirst+4*tper} c5={tfirst+5*tper} c6={tfirst+6*tper} c7={tfirst+7*tper}
.param c8={tfirst+8*tper}
.csparam tfirst={tfirst}
.csparam tstop={tfirst+8*tper+10n}

*------------------------------------------------------------------------------
* Supplies and control
*------------------------------------------------------------------------------
* VDDA ramps up in power-down and pd falls at 200 ns, as at a wake-up, so
* the reference starts from its armed state.
vdda   vdda   0     pwl(0 0 100n {vdd})
vamc   vdda   vdda_cmp 0
vpd    s_pd   0     pwl(0 0 100n {vdd} 200n {vdd} 200.2n 0)
rpd    s_pd   pd_a  50

* rst_in falls in the middle of phi1 of cycle 4, so rst_a falls at its end
vrst   s_rst  0     pwl(0 0 100n {vdd} {c4+tph/2} {vdd} {c4+tph/2+0.2n} 0)
rrst   s_rst  rst_in 50

* integrators held in reset, as loads of the DAC
vhold  s_hold 0     pwl(0 0 100n {vdd})
rhold  s_hold hold  50

*------------------------------------------------------------------------------
* Phases, 50 ohm and 200 ps edges
*------------------------------------------------------------------------------
vphi1  s_phi1 0 pulse(0 {vdd} {tfirst-0.1n} 0.2n 0.2n {tph-0.2n} {tper})
vphi2  s_phi2 0 pulse(0 {vdd} {tfirst+tph+tgap-0.1n} 0.2n 0.2n {tph-0.2n} {tper})
rphi1  s_phi1 phi1 50
rphi2  s_phi2 phi2 50

*------------------------------------------------------------------------------
* Blocks
*------------------------------------------------------------------------------
xpg    vdda 0 phi1 phi2 pd_a rst_in p1 p2 rst_a phase_gate
xbias  vdda 0 pd_a ib_in ib_i1 ib_i2 ib_dac ib_cmp bias
xcmp   vdda_cmp 0 p2 rst_a pd_a cin bit bit_b ib_cmp comparator
xdac   vdda 0 pd_a bit bit_b sum1 sum2 dump ib_dac dac
xint1  vdda 0 p1 p2 hold pd_a sum1 sum2 dump ib_i1 integrator1
xint2  vdda 0 p1 p2 hold pd_a sum2 cin dump ib_i2 integrator2
xld    vdda vddd 0 bit bit_d level_down
xkit   kit_y bit_d vddd 0 sg13g2_buf_1
vddd   vddd   0     pwl(0 0 100n {vddd})

*------------------------------------------------------------------------------
* Input on top of the held copy of the second integrator
*------------------------------------------------------------------------------
* The copy of an integrator in reset carries only its bias and its offset
* (1.1 uA at ss_cold), so the bench adds the decisions: 4 uA while reset,
* which leaves a 1 in the tracking latch, then +4, -4, +4 and -4 uA in
* cycles 4 to 7, each behind 10 uA of junk of the other sign for most of
* phi1, as in the loop.
isig   0      cin   pwl(0 {iforce} {c4} {iforce}
+ {c4+1n} {-ijunk} {c4+17n} {-ijunk} {c4+18n} {isig} {c5} {isig}
+ {c5+1n} {ijunk}  {c5+17n} {ijunk}  {c5+18n} {-isig} {c6} {-isig}
+ {c6+1n} {-ijunk} {c6+17n} {-ijunk} {c6+18n} {isig} {c7} {isig}
+ {c7+1n} {ijunk}  {c7+17n} {ijunk}  {c7+18n} {-isig} {c8} {-isig})

*------------------------------------------------------------------------------
* Estimated wire loads of the top
*------------------------------------------------------------------------------
cw_in  cin    0     20f
cw_p1  p1     0     100f
cw_p2  p2     0     100f
cw_bit bit    0     30f
cw_bb  bit_b  0     30f

.control
save v(vdda) v(p2) v(rst_a) v(bit) v(bit_b) v(xcmp.qm)
tran 0.1n $&tstop

meas tran va find v(vdda) at=$&tfirst
let ha = va/2

* release, and the 1 left in the tracking latch
meas tran t_release when v(rst_a)=ha fall=1
meas tran qm_release find v(xcmp.qm) at=$&t_release
let forced_one = qm_release gt ha

* reset state held up to the first fall of p2 after the release
meas tran t_first when v(p2)=ha fall=1 from=$&t_release
meas tran bit_early max v(bit) from=$&t_release to=$&t_first
meas tran bitb_early min v(bit_b) from=$&t_release to=$&t_first
let held = (bit_early lt 0.1*va) * (bitb_early gt 0.9*va)

* decisions 1, 0, 1, 0 on bit and bit_b, 5 ns after each fall of p2
let nok = 0
let k = 1
while k le 4
  meas tran tf when v(p2)=ha fall=$&k from=$&t_release
  let tchk = tf + 5n
  meas tran bv find v(bit) at=$&tchk
  meas tran bbv find v(bit_b) at=$&tchk
  let want = k % 2
  let one = (bv gt 0.9*va) * (bbv lt 0.1*va)
  let zero = (bv lt 0.1*va) * (bbv gt 0.9*va)
  let nok = nok + one * want + zero * (1 - want)
  let k = k + 1
end
meas tran t_bit when v(bit)=ha rise=1 from=$&t_release
let first_decide_ns = 1e9 * (t_bit - t_first)

let latch_loads_ok = forced_one * held * (nok eq 4)
echo "bit_early_v = $&bit_early"
echo "bitb_early_v = $&bitb_early"
echo "decisions_ok = $&nok"
echo "first_decide_ns = $&first_decide_ns"
echo "latch_loads_ok = $&latch_loads_ok"
rusage all
.endc
.end
