* characterise_comparator: comparator threshold after a 0 and after a 1
*==============================================================================
* characterise_comparator.sp  Comparator thresholds for the loop's model
*==============================================================================
* The search of bench/comparator_offset.sp, shortened to eight trials, whose
* last step is near 16 nA. Its warm-up trial's primes are not judged: at
* ss_cold the first decision after the release of reset can read 1 at -5 uA.
.param tper=48.83n tph=23.4n tgap=1n tfirst=500n
.param tlev={tfirst+2*tper+tph/2}
.param ntrial=8 span=2 iprime=5
.csparam tper={tper}
.csparam tph={tph}
.csparam tgap={tgap}
.csparam tlev={tlev}
.csparam ntrial={ntrial}
.csparam span={span}

*------------------------------------------------------------------------------
* Supplies and control
*------------------------------------------------------------------------------
* VDDA ramps up in power-down and pd falls at 200 ns, as at a wake-up, so
* every mismatch draw starts from the same trivial operating point.
vdda   vdda   0     pwl(0 0 100n {vdd})
vpd    s_pd   0     pwl(0 0 100n {vdd} 200n {vdd} 200.2n 0)
rpd    s_pd   pd_a  50
vrst   s_rst  0     pwl(0 0 100n {vdd} {tfirst+tph/2} {vdd} {tfirst+tph/2+0.2n} 0)
rrst   s_rst  rst_in 50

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
xbias  vdda 0 pd_a vdda vdda vdda vdda ib_cmp bias
xcmp   vdda 0 p2 rst_a pd_a cin bit bit_b ib_cmp comparator

*------------------------------------------------------------------------------
* Input sequence, four cycles a trial
*------------------------------------------------------------------------------
* Cycle 0 primes the comparator with a 0 at -iprime, cycle 1 tries the level
* held on node up, cycle 2 primes a 1 at +iprime and cycle 3 tries the level
* on node down. Each level is applied from the middle of phi1, while the
* comparator is reset, through its decision at the fall of phi2, and the
* selects cross over 1 ns so the source stays continuous.
vsel0  sel0   0     pulse(0 1 {tlev}          1n 1n {tper-1n} {4*tper})
vsel1  sel1   0     pulse(0 1 {tlev+tper}     1n 1n {tper-1n} {4*tper})
vsel2  sel2   0     pulse(0 1 {tlev+2*tper}   1n 1n {tper-1n} {4*tper})
vsel3  sel3   0     pulse(0 1 {tlev+3*tper}   1n 1n {tper-1n} {4*tper})
bsig   0      cin   i = 1u*(-({iprime})*v(sel0) + v(up)*v(sel1) + ({iprime})*v(sel2) + v(down)*v(sel3))

* levels in uA, stepped after each trial's decision while the other cycle's
* level is applied: down by span/2^n after a 1, up after a 0. Trial 0 is a
* warm-up at zero that neither steps the level nor counts: the first
* decisions after reset release read 1 at zero where later ones read 0.
vwup   wup    0     pulse(0 1 {tlev+6*tper+2n} 0.1n 0.1n 2n {4*tper})
vwdn   wdn    0     pulse(0 1 {tlev+8*tper+2n} 0.1n 0.1n 2n {4*tper})
bup    0      up    i = v(wup)*(v(bit) > ({vdd/2}) ? -1 : 1)*({span})
+                       * pow(2, -1 - floor((time - ({tlev+6*tper}))/({4*tper})))*1p/2.1n
bdn    0      down  i = v(wdn)*(v(bit) > ({vdd/2}) ? -1 : 1)*({span})
+                       * pow(2, -1 - floor((time - ({tlev+8*tper}))/({4*tper})))*1p/2.1n
cup    up     0     1p
rup    up     0     1T
cdn    down   0     1p
rdn    down   0     1T

*------------------------------------------------------------------------------
* Loads
*------------------------------------------------------------------------------
* estimated capacitance of the second integrator's copy output and its wire;
* the copy's output resistance is not modelled, the input is an ideal source
cw_in  cin    0     25f
cw_p1  p1     0     1p
cw_p2  p2     0     1p
cw_ra  rst_a  0     0.5p
cw_bit bit    0     30f
cw_bb  bit_b  0     30f

.control
set num_threads=1
save v(vdda) v(bit) v(up) v(down)
let tstop = tlev + 4*ntrial*tper + tper
tran 1n $&tstop
meas tran va find v(vdda) at=$&tlev
let vhalf = 0.5*va

* Each trial steps its level towards the threshold, so the last trial's
* level is the threshold within the last step (span/2^(ntrial-1), 0.5 nA).
* Near the threshold a decision may differ by a nanoampere from an earlier
* one at the same level, so the levels are not required to bracket it. The
* primes must have set the state they are meant to, or the trial says
* nothing.
let primes_ok = 0
let up_last = 0
let down_last = 0
let n = 0
while n lt ntrial
  let t0 = tlev + 4*n*tper
  let k = 0
  while k lt 4
    let tset = t0 + k*tper + tph
    let tread = t0 + k*tper + tph/2 + tgap + tph + 5n
    meas tran bk find v(bit) at=$&tread
    let one = bk gt vhalf
    if (k eq 0) & (n gt 0)
      let primes_ok = primes_ok + (one eq 0)
    end
    if (k eq 2) & (n gt 0)
      let primes_ok = primes_ok + one
    end
    if (k eq 0) | (k eq 2)
      echo "trial $&n prime $&k gives $&one"
    end
    if (k eq 1) & (n gt 0)
      meas tran lk find v(up) at=$&tset
      echo "trial $&n after a 0: $&lk uA gives $&one"
      let up_last = lk
    end
    if (k eq 3) & (n gt 0)
      meas tran lk find v(down) at=$&tset
      echo "trial $&n after a 1: $&lk uA gives $&one"
      let down_last = lk
    end
    let k = k + 1
  end
  let n = n + 1
end

* thresholds after a 0 and after a 1, in nA; a level at the end of the
* search range means that the threshold lies outside it
let inside = (abs(up_last) lt span - 0.01) & (abs(down_last) lt span - 0.01)
echo "primes_ok = $&primes_ok"
if inside & (primes_ok eq 2*ntrial - 2)
  let threshold_up_na = 1e3*up_last
  let threshold_down_na = 1e3*down_last
  let threshold_na = (threshold_up_na + threshold_down_na)/2
  let hysteresis_na = threshold_up_na - threshold_down_na
  echo "threshold_na = $&threshold_na"
  echo "hysteresis_na = $&hysteresis_na"
  echo "threshold_up_na = $&threshold_up_na"
  echo "threshold_down_na = $&threshold_down_na"
end
rusage all
.endc
.end
