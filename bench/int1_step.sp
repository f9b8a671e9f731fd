* int1_step: first integrator, settling of a 25 uA step and leak of a held state
.param tper=48.83n tph=23.4n tgap=1n tfirst=10n stretch1=0 stretch2=0
.param ilight=22.5u ifirst=22.5u tbit0=1 tlatch=1.3n
.param cycles=68
.csparam tper={tper}
.csparam tph={tph}
.csparam tgap={tgap}
.csparam tfirst={tfirst}
.csparam tstop={tfirst+cycles*tper}

* solver: KLU, as in convert. With Sparse 1.3 this bench took about an hour
* at ss_cold, mostly factoring; KLU reads the same figures within 0.015 %
* (design notes, section 2.22).
.option klu

* supplies and control
vdda  vdda 0 {vdd}
vpd   pds  0 0
rpd   pds  pd_a 50
vrst  rsts 0 pwl(0 {vdd} {tfirst+2*(tper+stretch1+stretch2)+tph/2} {vdd} {tfirst+2*(tper+stretch1+stretch2)+tph/2+0.2n} 0)
rrst  rsts rst_in 50
vhold holds 0 {vdd}
rhold holds hold 50

* phases, each optionally stretched
vphi1 p1s  0 pulse(0 {vdd} {tfirst-0.1n} 0.2n 0.2n {tph+stretch1-0.2n} {tper+stretch1+stretch2})
vphi2 p2s  0 pulse(0 {vdd} {tfirst+tph+stretch1+tgap-0.1n} 0.2n 0.2n {tph+stretch2-0.2n} {tper+stretch1+stretch2})
rphi1 p1s  phi1 50
rphi2 p2s  phi2 50

* DAC bit, high in every other cycle from the cycle that starts at tbit0
* It changes tlatch after phi2 falls, as the comparator's output latch does
* (phase gate 0.6 ns, decision 0.7 ns).
vbit  bits  0 pulse(0 {vdd} {tbit0-1.03n+tlatch-0.1n} 0.2n 0.2n {tper-0.2n} {2*tper})
vbitb bitbs 0 pulse({vdd} 0 {tbit0-1.03n+tlatch-0.1n} 0.2n 0.2n {tper-0.2n} {2*tper})
rbit  bits  bit   50
rbitb bitbs bit_b 50

* photodiode, ifirst over the first sampled cycle, then ilight
.include bench/photodiode.sp
xpd   vdda iin photodiode i0={ifirst} i1={ilight} t1={tfirst+3*(tper+stretch1+stretch2)+tph+stretch1+0.5n}

* integrator1 with its input stage and DAC
* integrator2 is held in reset as its load, so x2 stays put and the copy of
* copier b reads that memory's own gate with its drain at a steady level. The
* comparator loads integrator2.
xpg   vdda 0 phi1 phi2 pd_a rst_in p1 p2 rst_a phase_gate
xbias vdda 0 pd_a ib_in ib_i1 ib_i2 ib_dac ib_cmp bias
xin   vdda 0 pd_a iin sum1 sum2 ib_in input_stage
xint1 vdda 0 p1 p2 rst_a pd_a sum1 out1 dump ib_i1 integrator1
vout1 out1 sum2 0
xint2 vdda 0 p1 p2 hold pd_a sum2 out2 dump ib_i2 integrator2
xcmp  vdda 0 p2 hold pd_a out2 cbit cbit_b ib_cmp comparator
vref  ib_dac ib_dacm 0
xdac  vdda 0 pd_a bit bit_b sum1 sum2 dump ib_dacm dac

.control
echo "$&tper $&tph $&tgap $&tfirst" > int1_step_timing.txt

* 25 uA step into copier a at the first sample: normal phases, phi2
* stretched (copier b settles, so the copy shows copier a's error), and both
* stretched as the settled reference
save i(vout1)
tran 0.2n 300n
wrdata int1_step_normal.txt i(vout1)
alterparam stretch2 = 93.6n
rusage all
reset
save i(vout1)
tran 0.5n 800n
wrdata int1_step_long2.txt i(vout1)
alterparam stretch1 = 93.6n
rusage all
reset
save i(vout1) i(vref)
tran 0.5n 1200n
wrdata int1_step_long.txt i(vout1)
echo "93.6e-9" > int1_step_stretch.txt

* held states near +15, 0 and -15 uA under a DAC pattern that cancels the input
* The DAC's levels follow the reference (22.5 and -2.5 times its current over
* 10 uA), so the light is set to the reference current, which the DAC on every
* other cycle cancels. The first sampled cycle sets the state, and the
* pattern then moves it by +-12.5 uA about that level.
meas tran iref avg i(vref) from=100n to=200n
let light = abs(iref)
let firstplus = 1.875 * light
let firstzero = 1.625 * light
let firstminus = 0.125 * light
* kept as strings, since each run starts a plot of its own
set light = "$&light"
set firstplus = "$&firstplus"
set firstzero = "$&firstzero"
set firstminus = "$&firstminus"
alterparam stretch1 = 0
alterparam stretch2 = 0
alterparam ilight = $light
alterparam ifirst = $firstplus
alterparam tbit0 = 205.32n
rusage all
reset
save i(vout1)
tran 0.5n $&tstop
wrdata int1_step_plus.txt i(vout1)
alterparam ifirst = $firstzero
alterparam tbit0 = 156.49n
rusage all
reset
save i(vout1)
tran 0.5n $&tstop
wrdata int1_step_zero.txt i(vout1)
alterparam ifirst = $firstminus
rusage all
reset
save i(vout1)
tran 0.5n $&tstop
wrdata int1_step_minus.txt i(vout1)
rusage all
.endc
.end
