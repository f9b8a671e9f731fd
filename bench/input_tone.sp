* input_tone: -6 dBFS tone through the input stage into the summing nodes
*==============================================================================
* input_tone.sp  Input stage distortion, integrators held sampling
*==============================================================================
* The tone is fs/512 (40 kHz) and the record is one tone period read once a
* clock period, so the sampling is coherent. Clocking the integrators through
* 512 cycles would take far too long, and distortion at 40 kHz is
* quasi-static, so after three cycles and the release of reset phi1 is held
* high and phi2 low. The sampling copier then tracks the input while the
* conveyors hold the summing nodes as in every phi1.
.param tper=48.83n tph=23.4n tgap=1n tfirst=10n
.param idc=10u ipeak=5u periods=1
.param ftone={1/(512*tper)}
.param ttone=0.5u tsettle=1u
.param trec={ttone+tsettle}
.param tend={trec+periods/ftone+tper}
.csparam tper={tper}
.csparam ftone={ftone}
.csparam trec={trec}
.csparam periods={periods}
.csparam ipeak={ipeak}
.csparam tend={tend}

*------------------------------------------------------------------------------
* Supplies and control
*------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vpd   pds  0 0
rpd   pds  pd_a 50
vrst  rsts 0 pwl(0 {vdd} {tfirst+2*tper+tph/2} {vdd} {tfirst+2*tper+tph/2+0.2n} 0)
rrst  rsts rst_in 50

*------------------------------------------------------------------------------
* Phases, frozen in phi1 from the fourth cycle
*------------------------------------------------------------------------------
vphi1 p1s  0 pwl(0 0 {tfirst-0.1n} 0 {tfirst+0.1n} {vdd}
+     {tfirst+tph-0.1n} {vdd} {tfirst+tph+0.1n} 0
+     {tfirst+tper-0.1n} 0 {tfirst+tper+0.1n} {vdd}
+     {tfirst+tper+tph-0.1n} {vdd} {tfirst+tper+tph+0.1n} 0
+     {tfirst+2*tper-0.1n} 0 {tfirst+2*tper+0.1n} {vdd}
+     {tfirst+2*tper+tph-0.1n} {vdd} {tfirst+2*tper+tph+0.1n} 0
+     {tfirst+3*tper-0.1n} 0 {tfirst+3*tper+0.1n} {vdd})
vphi2 p2s  0 pulse(0 {vdd} {tfirst+tph+tgap-0.1n} 0.2n 0.2n {tph-0.2n} {tper} 3)
rphi1 p1s  phi1 50
rphi2 p2s  phi2 50

*------------------------------------------------------------------------------
* Photodiode, 10 uA with a 5 uA tone
*------------------------------------------------------------------------------
.include bench/photodiode.sp
xpd   vdda iin photodiode i0={idc} ia={ipeak} fa={ftone} ta={ttone}

*------------------------------------------------------------------------------
* Loop without the sequencer, ammeters at the input stage outputs
*------------------------------------------------------------------------------
xpg   vdda 0 phi1 phi2 pd_a rst_in p1 p2 rst_a phase_gate
xbias vdda 0 pd_a ib_in ib_i1 ib_i2 ib_dac ib_cmp bias
xin   vdda 0 pd_a iin in1 in2 ib_in input_stage
vam1  in1  sum1 0
vam2  in2  sum2 0
xint1 vdda 0 p1 p2 rst_a pd_a sum1 out1 dump ib_i1 integrator1
vout1 out1 sum2 0
xint2 vdda 0 p1 p2 rst_a pd_a sum2 out2 dump ib_i2 integrator2
xcmp  vdda 0 p2 rst_a pd_a out2 bit bit_b ib_cmp comparator
xdac  vdda 0 pd_a bit bit_b sum1 sum2 dump ib_dac dac

.control
save i(vam1) i(vam2) v(bit)
echo "$&tper $&ftone $&trec $&periods $&ipeak" > input_tone_timing.txt

* The step is capped at half a clock period, so the tone's record is
* sampled finely enough for linear interpolation.
let tmax = tper / 2
tran 1n $&tend 0 $&tmax
wrdata input_tone.txt i(vam1) i(vam2)
meas tran bit_held avg v(bit) from=$&trec to=$&tend
rusage all
.endc
.end
