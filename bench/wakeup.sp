Sequencer wake-up through d_cosim
*==============================================================================
* wakeup.sp  Sequencer release from power-down through d_cosim
*==============================================================================
.param period   = 48.83n
.param edge     = 200p
.param register = {2*period}
.param release  = {register+100p}
.param cycles   = 60

.model sequencer_model d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer.vvp"] delay=0.1n

.include bench/sequencer.sp

.csparam threshold = {vddd/2}
.csparam period    = {period}
.csparam register  = {register}
.csparam stop_time = {release+(cycles+2)*period}

*------------------------------------------------------------------------------
* Supplies and stimulus
*------------------------------------------------------------------------------
vvddd vddd 0 {vddd}
vvss  vss  0 0

* clock runs from the start
vclk  clk_source  0 pulse(0 {vddd} {period-edge/2} {edge} {edge}
+                         {period/2-edge} {period})
rclk  clk_source  clk   50

* pd falls 100 ps after the clock edge at 2 T, as if registered by that edge.
* A fall at the edge itself would reach the model in the same step as the
* clock and let that edge count.
vpd   pd_source   0 pwl(0 {vddd} {release-edge/2} {vddd} {release+edge/2} 0)
rpd   pd_source   pd    50

* bit_d holds 1 0 1 0 1 1 0 1 1 0 0 1 0 1 1 0 on counted edges 44 to 59.
* A 1 on edge 48 puts any early output into the discarded window, and a 1 on
* edge 49 makes a late one miss, so a kept output one edge off either way
* fails first_kept_ok.
vbit  bit_source  0 pwl(0 0
+ {register+43.5*period-edge/2} 0 {register+43.5*period+edge/2} {vddd}
+ {register+44.5*period-edge/2} {vddd} {register+44.5*period+edge/2} 0
+ {register+45.5*period-edge/2} 0 {register+45.5*period+edge/2} {vddd}
+ {register+46.5*period-edge/2} {vddd} {register+46.5*period+edge/2} 0
+ {register+47.5*period-edge/2} 0 {register+47.5*period+edge/2} {vddd}
+ {register+49.5*period-edge/2} {vddd} {register+49.5*period+edge/2} 0
+ {register+50.5*period-edge/2} 0 {register+50.5*period+edge/2} {vddd}
+ {register+52.5*period-edge/2} {vddd} {register+52.5*period+edge/2} 0
+ {register+54.5*period-edge/2} 0 {register+54.5*period+edge/2} {vddd}
+ {register+55.5*period-edge/2} {vddd} {register+55.5*period+edge/2} 0
+ {register+56.5*period-edge/2} 0 {register+56.5*period+edge/2} {vddd}
+ {register+58.5*period-edge/2} {vddd} {register+58.5*period+edge/2} 0)
rbit  bit_source  bit_d 50

*------------------------------------------------------------------------------
* Sequencer
*------------------------------------------------------------------------------
xseq  vddd vss clk pd bit_d int_reset ready dout sequencer_cosim

cw_reset int_reset vss 20f ; est. wire
cw_ready ready     vss 20f ; est. wire
cw_dout  dout      vss 20f ; est. wire

.control
save v(clk) v(pd) v(bit_d) v(int_reset) v(ready) v(dout)

* normal truncation tolerance, which the d_cosim device would force to 1
set xtrtol=7
tran 0.1n $&stop_time

* release and ready
meas tran t_release when v(pd)=threshold fall=1
meas tran t_ready   when v(ready)=threshold rise=1
meas tran t_cleared when v(int_reset)=threshold fall=1 td=t_release
let ready_us = (t_ready - t_release)*1e6
let ready_late_ns = 1e9*(t_ready - t_release - 49*period)

* clock edges while int_reset is high
let points      = length(time)
let high        = v(clk) gt threshold
let rising      = pos(high[1,points-1] - high[0,points-2])
let later       = time[1,points-1]
let inside      = (later gt t_release) * (later lt t_cleared)
let reset_edges = mean(rising*inside) * (points-1)

* kept outputs against bit_d
* Each sample is the mean over a 1 ns window, taken a quarter period before
* the edge for bit_d and half a period after it for dout.
let matches = 0
let k       = 49
while k < 59
  let edge_time  = register + k*period
  let bit_window = (time gt edge_time - period/4) * (time lt edge_time - period/4 + 1n)
  let out_window = (time gt edge_time + period/2) * (time lt edge_time + period/2 + 1n)
  let bit_value  = (mean(v(bit_d)*bit_window)/mean(bit_window)) gt threshold
  let out_value  = (mean(v(dout)*out_window)/mean(out_window)) gt threshold
  let matches    = matches + (bit_value eq out_value)
  let k          = k + 1
end
let discarded     = (time gt t_release) * (time lt register + 49*period)
let early_high    = vecmax(v(dout)*discarded) gt threshold

* ready low half a period after edge 48 and high half a period after edge 49
let before_49     = register + 48.5*period
let after_49      = register + 49.5*period
meas tran ready_48 find v(ready) at=$&before_49
meas tran ready_49 find v(ready) at=$&after_49
let ready_ok      = (ready_48 lt threshold) * (ready_49 gt threshold)
let first_kept_ok = (matches eq 10) * (1 - early_high) * ready_ok

echo "ready_us = $&ready_us"
echo "ready_late_ns = $&ready_late_ns"
echo "reset_edges = $&reset_edges"
echo "first_kept_ok = $&first_kept_ok"

* waves for the datasheet's wake-up plot, already saved
wrdata wakeup_out.txt v(pd) v(int_reset) v(ready)
rusage all
.endc
.end
