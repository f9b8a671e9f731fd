input_loop: regulated input stage on the integrators' summing nodes
*==============================================================================
* input_loop.sp  Input regulation loop, steps at both ends of the span
*==============================================================================
.include bench/photodiode.sp
.param tper=48.83n tph=23.4n tgap=1n tfirst=10n
.param ilevel=0 istep=0
.param tstep={tfirst+4*tper}
.param tstop={tfirst+6*tper}
.csparam tper={tper}
.csparam tph={tph}
.csparam tgap={tgap}
.csparam tfirst={tfirst}
.csparam tstop={tstop}

* solver: KLU. At ss_cold Sparse 1.3 spent most of this bench factoring;
* KLU reads the same figures at every corner (design notes, section 2.24).
.option klu

*------------------------------------------------------------------------------
* Supplies and control
*------------------------------------------------------------------------------
vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
vpd    pds  0 0
rpd    pds  pd_a 50
vrst   rsts 0 pwl(0 {vdd} {tfirst+2*tper+tph/2} {vdd} {tfirst+2*tper+tph/2+0.2n} 0)
rrst   rsts rst_in 50

*------------------------------------------------------------------------------
* Phases, 50 ohm and 200 ps edges
*------------------------------------------------------------------------------
vphi1  p1s  0 pulse(0 {vdd} {tfirst-0.1n} 0.2n 0.2n {tph-0.2n} {tper})
vphi2  p2s  0 pulse(0 {vdd} {tfirst+tph+tgap-0.1n} 0.2n 0.2n {tph-0.2n} {tper})
rphi1  p1s  phi1 50
rphi2  p2s  phi2 50

*------------------------------------------------------------------------------
* Photodiode and device under test
*------------------------------------------------------------------------------
* The photocurrent steps by istep as phi1 of cycle 4 begins. iprobe carries
* only the small-signal drive and the operating point of the high-end AC
* run, and is zero during the transients.
xpd    vdda pdn photodiode i0={ilevel} i1={ilevel+istep} t1={tstep}
iprobe vdda pdn dc 0 ac 1
vpin   pdn  iin 0
xin    vdda 0 pd_a iin in1 in2 ib_in input_stage
vam1   sum1 in1  0
vam2   sum2 in2  0

*------------------------------------------------------------------------------
* Loop without the sequencer, as in the analog top
*------------------------------------------------------------------------------
xpg    vdda 0 phi1 phi2 pd_a rst_in p1 p2 rst_a phase_gate
xbias  vdda 0 pd_a ib_in ib_i1 ib_i2 ib_dac ib_cmp bias
xint1  vdda 0 p1 p2 rst_a pd_a sum1 sum2 dump ib_i1 integrator1
xint2  vdda 0 p1 p2 rst_a pd_a sum2 out2 dump ib_i2 integrator2
xcmp   vdda 0 p2 rst_a pd_a out2 bit bit_b ib_cmp comparator
xdac   vdda 0 pd_a bit bit_b sum1 sum2 dump ib_dac dac
xld    vdda vddd 0 bit bit_d level_down
xkit   kit_y bit_d vddd 0 sg13g2_buf_1

cw_sum1 sum1 0 60f
cw_sum2 sum2 0 60f
cw_out2 out2 0 20f
cw_dump dump 0 80f
cw_p1   p1   0 100f
cw_p2   p2   0 100f
cw_bit  bit  0 30f
cw_bitb bit_b 0 30f

.control
save i(vpin) i(vam1) i(vam2) v(iin) v(xin.vg) v(xin.ms1) v(xin.ms2)
echo "$&tper $&tph $&tgap $&tfirst" > input_loop_timing.txt

*------------------------------------------------------------------------------
* Loop gain and closed-loop pole, dark and at 20 uA
*------------------------------------------------------------------------------
* The operating point is the state at time 0: phases low and the
* integrators in reset, so both outputs run into the dump copier, a summing
* node held by its conveyor like x.
op
let vin_dark = v(iin)
set v_iin = "$&vin_dark"
ac dec 20 100k 1g
let loop = abs(v(xin.vg) / v(iin))
let pin = abs(i(vpin))
let out = abs(i(vam1))
meas ac loop_dark find loop at=100k
meas ac pin0_dark find pin at=100k
let r3 = pin0_dark / sqrt(2)
meas ac pole_dark when pin=$&r3 fall=last
meas ac out0_dark find out at=100k
let r3 = out0_dark / sqrt(2)
meas ac opole_dark when out=$&r3 fall=last
meas ac opeak_dark max out
let f_mhz = pole_dark * 1e-6
let fo_mhz = opole_dark * 1e-6
let pk_db = db(opeak_dark / out0_dark)
set loop_gain_dark = "$&loop_dark"
set pole_dark_mhz = "$&f_mhz"
set out_pole_dark_mhz = "$&fo_mhz"
set out_peak_dark_db = "$&pk_db"

alter iprobe dc=20u
op
let vg_high = v(xin.vg)
set v_vg_high = "$&vg_high"
ac dec 20 100k 1g
let loop = abs(v(xin.vg) / v(iin))
let pin = abs(i(vpin))
let out = abs(i(vam1))
meas ac loop_high find loop at=100k
meas ac pin0_high find pin at=100k
let r3 = pin0_high / sqrt(2)
meas ac pole_high when pin=$&r3 fall=last
meas ac out0_high find out at=100k
let r3 = out0_high / sqrt(2)
meas ac opole_high when out=$&r3 fall=last
meas ac opeak_high max out
let f_mhz = pole_high * 1e-6
let fo_mhz = opole_high * 1e-6
let pk_db = db(opeak_high / out0_high)
set loop_gain_high = "$&loop_high"
set pole_high_mhz = "$&f_mhz"
set out_pole_high_mhz = "$&fo_mhz"
set out_peak_high_db = "$&pk_db"
alter iprobe dc=0

*------------------------------------------------------------------------------
* Steps 0 to 1 uA and 19 to 20 uA, each against a run without the step
*------------------------------------------------------------------------------
* The x1 mirror's current is read at its degeneration resistors, ahead of
* the output node, whose capacitance carries the summing nodes' transients
* after each steering edge.
tran 0.1n $&tstop
wrdata input_loop_low_base.txt i(vam1) i(vam2) i(vpin) v(xin.ms1) v(xin.ms2)
alterparam istep=1u
rusage all
reset
tran 0.1n $&tstop
wrdata input_loop_low_step.txt i(vam1) i(vam2) i(vpin) v(xin.ms1) v(xin.ms2)
alterparam ilevel=19u
alterparam istep=0
rusage all
reset
tran 0.1n $&tstop
wrdata input_loop_high_base.txt i(vam1) i(vam2) i(vpin) v(xin.ms1) v(xin.ms2)
alterparam istep=1u
rusage all
reset
tran 0.1n $&tstop
wrdata input_loop_high_step.txt i(vam1) i(vam2) i(vpin) v(xin.ms1) v(xin.ms2)

echo "loop_gain_dark = $loop_gain_dark"
echo "loop_gain_high = $loop_gain_high"
echo "pole_dark_mhz = $pole_dark_mhz"
echo "pole_high_mhz = $pole_high_mhz"
echo "out_pole_dark_mhz = $out_pole_dark_mhz"
echo "out_pole_high_mhz = $out_pole_high_mhz"
echo "out_peak_dark_db = $out_peak_dark_db"
echo "out_peak_high_db = $out_peak_high_db"
echo "v_iin = $v_iin"
echo "v_vg_high = $v_vg_high"
rusage all
.endc
.end
