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

* modulator
.include circuit/modulator.sp
xdut  vdda vddd 0 iin phi1 phi2 pd int_reset bit_d modulator

* routed sequencer as kit cells, built by make from the flow's netlist
* Its own branch of VDDD shows the logic's share of the current.
.include build/flow/sequencer.sp
vlogic vddd vddd_logic 0
xseq  vddd_logic 0 clk pd bit_d int_reset ready dout sequencer_gates

cw_ready ready 0 20f ; est. wire
cw_dout  dout  0 20f ; est. wire

.control
save i(vdda) i(vddd) i(vlogic)
tran 1n 2u

* averaged over the last microsecond, after the start-up transient of the run
meas tran ia avg i(vdda)   from=1u to=2u
meas tran id avg i(vddd)   from=1u to=2u
meas tran il avg i(vlogic) from=1u to=2u
let idd_ua   = -(ia + id) * 1e6
let logic_ua = il * 1e6
echo "idd_ua = $&idd_ua"
echo "logic_ua = $&logic_ua"
rusage all
.endc
.end
