* int1_step: first integrator, settling of a 25 uA DAC step and leak of a held state
.param tper=48.83n tph=23.4n tgap=1n tfirst=10n
.param tk=1 stretch1=0 stretch2=0
.param ilight=22.5u ifirst=22.5u
.param pat0=-5u pat1=5u tpat=1 ppat=1

* runs and their control blocks: bench/int1_step_runs.py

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
.end
