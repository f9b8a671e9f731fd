* int1_step: first integrator, DAC step through the comparator, settling and leak
* 2 uA of light: the loop takes a 0 to 1 decision every five or six cycles,
* so the first one after reset falls inside the shorter long run at every
* corner, while the state still ramps over several cycles between them,
* which the leak fit needs. At mid-span the loop settles into a 0101 limit
* cycle, state and decision move together and the fit cannot part them.
* The DAC step into the first integrator is 25 uA at any input.
.param tper=48.83n tph=23.4n tgap=1n stretch=0 iin=2u
.param tfirst=10n
.param ncycles=40
.csparam tper={tper}
.csparam tph={tph}
.csparam tgap={tgap}
.csparam tfirst={tfirst}

* supplies and control
vdda  vdda 0 {vdd}
vpd   pds  0 0
rpd   pds  pd_a 50
vrst  rsts 0 pwl(0 {vdd} {tfirst+2*(tper+stretch)+tph/2} {vdd} {tfirst+2*(tper+stretch)+tph/2+0.2n} 0)
rrst  rsts rst_in 50

* phases, phi1 optionally stretched
vphi1 p1s  0 pulse(0 {vdd} {tfirst-0.1n} 0.2n 0.2n {tph+stretch-0.2n} {tper+stretch})
vphi2 p2s  0 pulse(0 {vdd} {tfirst+tph+stretch+tgap-0.1n} 0.2n 0.2n {tph-0.2n} {tper+stretch})
rphi1 p1s  phi1 50
rphi2 p2s  phi2 50

* photodiode
.include bench/photodiode.sp
xpd   vdda iin photodiode i0={iin}

* loop without the sequencer
xpg   vdda 0 phi1 phi2 pd_a rst_in p1 p2 rst_a phase_gate
xbias vdda 0 pd_a ib_in ib_i1 ib_i2 ib_dac ib_cmp bias
xin   vdda 0 pd_a iin sum1 sum2 ib_in input_stage
xint1 vdda 0 p1 p2 rst_a pd_a sum1 out1 dump ib_i1 integrator1
vout1 out1 sum2 0
xint2 vdda 0 p1 p2 rst_a pd_a sum2 out2 dump ib_i2 integrator2
xcmp  vdda 0 p2 rst_a pd_a out2 bit bit_b ib_cmp comparator
xdac  vdda 0 pd_a bit bit_b sum1 sum2 dump ib_dac dac

.control
save i(vout1) v(bit)
echo "$&tper $&tph $&tgap $&tfirst" > int1_step_timing.txt

* normal phases
tran 0.5n 1963n
wrdata int1_step_normal.txt i(vout1) v(bit)

* phi1 five times longer, as the settled reference
alterparam stretch=93.6n
reset
tran 0.5n 2350n
wrdata int1_step_long.txt i(vout1) v(bit)
echo "93.6e-9" > int1_step_stretch.txt
.endc
.end
