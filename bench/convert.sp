* convert: whole modulator from a long power-down with light
.param iin=6u
.param tper=48.83n t0=300n
.param tstop={t0+306*tper}
.csparam iin={iin}
.csparam tper={tper}
.csparam t0={t0}
.csparam tstop={tstop}
* named apart from the node vddd, which the control block also sees
.csparam vlogic={vddd}

* solver: KLU. With Sparse 1.3 the run at ss_cold spent more than half its
* time factoring the matrix; KLU gave the same decisions (design notes,
* section 2.22). decision and comparator_reset keep Sparse: at ss_cold KLU
* failed the operating point of the first and stalled the second.
.option klu

* signoff's reltol of 1e-4 stays. 1e-3 halved the run with the same
* figures, but stopped four of six sign-off runs with "timestep too small"
* at points that moved with any change of the netlist (design notes,
* section 2.27).

* supplies
* Both ramp up from zero in power-down, because the power-down state leaves
* nodes between off devices that the operating point cannot settle at the
* cold corner.
vdda  vdda 0 pwl(0 0 100n {vdd})
vddd  vddd 0 pwl(0 0 100n {vddd})

* clocks and pd from the chip's clock generator
.include bench/clockgen.sp
xclk  phi1 phi2 clk pd 0 clockgen t0={t0} tper={tper}

* photodiode, lit from the start
.include bench/photodiode.sp
xpd   vdda iin photodiode i0={iin}

* modulator and sequencer
.include circuit/modulator.sp
xdut  vdda vddd 0 iin phi1 phi2 pd int_reset bit_d modulator
.include bench/sequencer.sp
.model sequencer_model d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer.vvp"] delay=0.1n
xseq  vddd 0 clk pd bit_d int_reset ready dout sequencer_cosim

.control
save v(dout) v(ready) v(clk) v(phi1) v(phi2) v(vdda) v(vddd) v(xdut.bit) v(xdut.p2)
+ i(vdda) i(vddd) i(v.xclk.vphi1) i(v.xclk.vphi2) i(v.xclk.vclk)
+ v(xdut.xinput.sref) v(xdut.xint1.sref) v(xdut.xint2.sref) v(xdut.xdac.gp) v(xdut.ib_dac) v(xdut.xcomp.sd)
+ v(xdut.xint1.sdj) v(xdut.xint2.sja)
echo "$&iin $&tper $&t0 $&vlogic" > convert_params.txt

* The sequencer in d_cosim makes ngspice force trtol to 1 on the whole
* circuit. 7 restores the value of every deck without XSPICE devices; looser
* values stopped in the photodiode's junction (design notes, section 2.15).
set xtrtol=7
tran 1n $&tstop

* wake-up
let half = vlogic / 2
meas tran tready when v(ready)=$&half rise=1
let ready_us = (tready - t0) * 1e6
echo "ready_us = $&ready_us"
* bias at each consumer, as the drop across the consumer's own degeneration
* resistor, averaged over a period 1.5 us after the release and over the
* last period. A sink's own node follows the reference and not its gate
* line, which settles later through the line's filter capacitor. The first
* integrator's dump copier source stands for its copier sources: the same
* device on the same gate line, and a net that the extraction names.
let tbias1 = t0 + 1.5e-6 - tper / 2
let tbias2 = t0 + 1.5e-6 + tper / 2
let tlast = tstop - tper
let bias_error_pct = 0
let drop_input = v(vdda) - v(xdut.xinput.sref)
let drop_i1    = v(vdda) - v(xdut.xint1.sref)
let drop_i2    = v(vdda) - v(xdut.xint2.sref)
let drop_dac   = v(xdut.xdac.gp) - v(xdut.ib_dac)
let drop_cmp   = v(vdda) - v(xdut.xcomp.sd)
let drop_int1  = v(vdda) - v(xdut.xint1.sdj)
let drop_int2  = v(vdda) - v(xdut.xint2.sja)
foreach output input i1 i2 dac cmp int1 int2
  meas tran bias_early avg drop_$output from=$&tbias1 to=$&tbias2
  meas tran bias_final avg drop_$output from=$&tlast to=$&tstop
  let bias_error_pct = max(bias_error_pct, 100 * abs(bias_early / bias_final - 1))
end
echo "bias_error_pct = $&bias_error_pct"

* power over the 256 kept outputs, supplies and clock pins
let tstart = t0 + 49 * tper
let tend = tstart + 256 * tper
let power = -v(vdda) * i(vdda) - v(vddd) * i(vddd) - v(phi1) * i(v.xclk.vphi1) - v(phi2) * i(v.xclk.vphi2) - v(clk) * i(v.xclk.vclk)
meas tran power_w avg power from=$&tstart to=$&tend
let power_mw = power_w * 1e3
echo "power_mw = $&power_mw"

wrdata convert_out.txt v(dout) v(ready) v(clk)
* the comparator's latched bit against p2 (phi2 after the phase gate, which
* delays p1 alike), for the decision time in the loop
wrdata convert_bit.txt v(xdut.p2) v(xdut.bit)
rusage all
.endc
.end
