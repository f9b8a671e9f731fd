* powerdown: whole modulator in power-down, zero input, clocks stopped
.param tper=48.83n

* supplies
* Both ramp up from zero, because the power-down state leaves nodes between
* off devices that the operating point cannot settle at the cold corner.
vdda  vdda 0 pwl(0 0 100n {vdd})
vddd  vddd 0 pwl(0 0 100n {vddd})

* clock generator holding everything low, pd high
.include bench/clockgen.sp
xclk  phi1 phi2 clk pd 0 clockgen t0=1 tper={tper}

* dark photodiode
.include bench/photodiode.sp
xpd   vdda iin photodiode i0=0

* modulator and sequencer
.include circuit/modulator.sp
xdut  vdda vddd 0 iin phi1 phi2 pd int_reset bit_d modulator
.include bench/sequencer.sp
.model sequencer_model d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer.vvp"] delay=0.1n
xseq  vddd 0 clk pd bit_d int_reset ready dout sequencer_cosim

.control
save i(vdda) i(vddd)

* normal truncation tolerance, which the d_cosim device would force to 1
set xtrtol=7
tran 1n 2u
* averaged over the last microsecond, after the start-up transient of the run
meas tran ia avg i(vdda) from=1u to=2u
meas tran id avg i(vddd) from=1u to=2u
let idd_ua = -(ia + id) * 1e6
echo "idd_ua = $&idd_ua"
rusage all
.endc
.end
