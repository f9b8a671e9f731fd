* int1_step: first integrator, settling of a 25 uA DAC step and leak of a held state
.param tper=48.83n tph=23.4n tgap=1n tfirst=10n
.param kstep=26 tk=1 stretch1=0 stretch2=0
.param ilight=22.5u ifirst=22.5u
.param pat0=-5u pat1=5u tpat=1 ppat=1
.param cycles=68
.csparam tper={tper}
.csparam tph={tph}
.csparam tgap={tgap}
.csparam tfirst={tfirst}
.csparam kstep={kstep}
.csparam tstop={tfirst+cycles*tper}

* solver: KLU, as in convert. With Sparse 1.3 this bench took about an hour
* at ss_cold, mostly factoring; KLU reads the same figures within 0.015 %
* (design notes, section 2.22).
.option klu

* supplies and control
vdda  vdda 0 {vdd}
vpd   pds  0 0
rpd   pds  pd_a 50
vrst  rsts 0 pwl(0 {vdd} {tfirst+2*tper+tph/2} {vdd} {tfirst+2*tper+tph/2+0.2n} 0)
rrst  rsts rst_in 50
vhold holds 0 {vdd}
rhold holds hold 50

* phases
* From tk on, a second train in series cancels the first and a one-shot
* source gives the cycle that starts at tk, which can be stretched after a
* history that every run shares.
vp1n  p1s  p1c  pulse(0 {vdd} {tfirst-0.1n} 0.2n 0.2n {tph-0.2n} {tper})
vp1c  p1c  p1x  pulse(0 {-vdd} {tk-0.1n} 0.2n 0.2n {tph-0.2n} {tper})
vp1x  p1x  0    pulse(0 {vdd} {tk-0.1n} 0.2n 0.2n {tph+stretch1-0.2n} 1)
vp2n  p2s  p2c  pulse(0 {vdd} {tfirst+tph+tgap-0.1n} 0.2n 0.2n {tph-0.2n} {tper})
vp2c  p2c  p2x  pulse(0 {-vdd} {tk+tph+tgap-0.1n} 0.2n 0.2n {tph-0.2n} {tper})
vp2x  p2x  0    pulse(0 {vdd} {tk+tph+stretch1+tgap-0.1n} 0.2n 0.2n {tph+stretch2-0.2n} 1)
rphi1 p1s  phi1 50
rphi2 p2s  phi2 50

* DAC code from a comparator latch
* A comparator of its own, clocked by p2 as in the loop, drives the DAC's
* bit and bit_b with the latch's edges, about 0.7 ns after p2 falls. Its
* input is forced to +-5 uA: pat1 through the window that starts at tpat and
* repeats every ppat, pat0 elsewhere, and +5 uA in the phi2 of one cycle
* sets a one in the next. An ideal 10 uA sink stands in for its bias output.
vxn   vx    0   1.0
ipat  vx    cdrv pulse({pat0} {pat1} {tpat} 1n 1n {tper-2n} {ppat})
rdrv  vx    cdrv 1meg
cdrv  cdrv  0   50f
ibd   ib_drv 0  10u

* photodiode, ifirst up to the end of the first sampled phi1, then ilight
.include bench/photodiode.sp
xpd   vdda iin photodiode i0={ifirst} i1={ilight} t1={tfirst+3*tper+tph+0.5n}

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
xcmpd vdda 0 p2 rst_a pd_a cdrv bit bit_b ib_drv comparator
vref  ib_dac ib_dacm 0
xdac  vdda 0 pd_a bit bit_b sum1 sum2 dump ib_dacm dac

.control
echo "$&tper $&tph $&tgap $&tfirst $&kstep" > int1_step_timing.txt
echo "93.6e-9" > int1_step_stretch.txt
let stretch = 93.6e-9
let tk = tfirst + kstep * tper
let tstepwin = tk - tper + 5e-9
let tend0 = tk + tper
let tend2 = tend0 + stretch
let tend1 = tend2 + stretch
let tplus = tfirst + 3 * tper + 5e-9
let tzero = tfirst + 2 * tper + 5e-9
let palt = 2 * tper
set tk = "$&tk"
set tstepwin = "$&tstepwin"
set tend0 = "$&tend0"
set tend2 = "$&tend2"
set tend1 = "$&tend1"
set tplus = "$&tplus"
set tzero = "$&tzero"
set palt = "$&palt"
set stretch = "$&stretch"

* reference current, which sets the DAC's levels
* The DAC sinks 22.5 and -2.5 times the reference over 10 uA for a one and
* a zero, so a light of 2.25 times the reference holds the state under ones.
save i(vref)
tran 0.5n 200n
meas tran iref avg i(vref) from=100n to=200n
let light = abs(iref)
let lighthold = 2.25 * light
let firstup = 2.72 * light
let firstdown = 1.78 * light
let firstplus = 1.875 * light
let firstzero = 1.625 * light
let firstminus = 0.125 * light
* kept as strings, since each run starts a plot of its own
set light = "$&light"
set lighthold = "$&lighthold"
set firstup = "$&firstup"
set firstdown = "$&firstdown"
set firstplus = "$&firstplus"
set firstzero = "$&firstzero"
set firstminus = "$&firstminus"
rusage all

* 25 uA step from held states near +15 and -15 uA
* Ones hold the state, and the first sampled cycle's excursion of the light,
* with the input stage settling after it, sets its level. A zero in cycle
* kstep steps copier a by 2.5 times the reference, with the latch's timing.
* Each state runs with normal phases, with phi2 of that cycle stretched
* (copier b settles, so the copy shows copier a's error) and with both
* stretched (the settled reference).
alterparam ilight = $lighthold
alterparam pat0 = 5u
alterparam pat1 = -5u
alterparam tpat = $tstepwin
alterparam ppat = 1
alterparam tk = $tk

alterparam ifirst = $firstup
reset
save i(vout1)
tran 0.5n $tend0
wrdata int1_step_up_normal.txt i(vout1)
rusage all
alterparam stretch2 = $stretch
reset
save i(vout1)
tran 0.5n $tend2
wrdata int1_step_up_long2.txt i(vout1)
rusage all
alterparam stretch1 = $stretch
reset
save i(vout1)
tran 0.5n $tend1
wrdata int1_step_up_long.txt i(vout1)
rusage all

alterparam ifirst = $firstdown
alterparam stretch1 = 0
alterparam stretch2 = 0
reset
save i(vout1)
tran 0.5n $tend0
wrdata int1_step_down_normal.txt i(vout1)
rusage all
alterparam stretch2 = $stretch
reset
save i(vout1)
tran 0.5n $tend2
wrdata int1_step_down_long2.txt i(vout1)
rusage all
alterparam stretch1 = $stretch
reset
save i(vout1)
tran 0.5n $tend1
wrdata int1_step_down_long.txt i(vout1)
rusage all

* held states near +15, 0 and -15 uA under a DAC pattern that cancels the input
* The light equals the reference, which ones and zeros in turn cancel. The
* first sampled cycle sets the state, and the pattern then moves it by
* +-12.5 uA about that level.
alterparam stretch1 = 0
alterparam stretch2 = 0
alterparam tk = 1
alterparam ilight = $light
alterparam pat0 = -5u
alterparam pat1 = 5u
alterparam ppat = $palt
alterparam ifirst = $firstplus
alterparam tpat = $tplus
reset
save i(vout1)
tran 0.5n $&tstop
wrdata int1_step_plus.txt i(vout1)
rusage all
alterparam ifirst = $firstzero
alterparam tpat = $tzero
reset
save i(vout1)
tran 0.5n $&tstop
wrdata int1_step_zero.txt i(vout1)
rusage all
alterparam ifirst = $firstminus
reset
save i(vout1)
tran 0.5n $&tstop
wrdata int1_step_minus.txt i(vout1)
rusage all
.endc
.end
