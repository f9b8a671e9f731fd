*==============================================================================
* sequencer.sp  Wake-up sequencer, Icarus model in d_cosim
*==============================================================================
* The deck must define .param vddd and hold the model line itself, because
* signoff expands $ROOT only in the deck:
*   .model sequencer_model d_cosim simulation="ivlng"
*   + sim_args=["$ROOT/build/sequencer.vvp"] delay=0.1n
* pd must stay high across at least one clock edge. The model misses a pd
* that is already high at time 0, because the shim applies the starting
* inputs before the Verilog processes wait, and the outputs read 0 until a
* clock edge resets the registers.

.subckt sequencer_cosim vddd vss clk pd bit_d int_reset ready dout

* input bridges
* Both thresholds sit at VDDD/2 with no band between them. An adc_bridge
* reports x inside a band, and Verilog takes 0-x and x-1 as two rising
* edges, so a slow clock edge would be counted twice.
ainputs    [%vd(clk vss) %vd(pd vss) %vd(bit_d vss)]
+          [clk_digital pd_digital bit_digital]            sequencer_in
.model sequencer_in  adc_bridge in_low={vddd/2}  in_high={vddd/2}
+                               rise_delay=0.1n  fall_delay=0.1n

* register model
* The input bridge delay and the model delay (0.1 ns each) stand in for the
* clock-to-q of the flip-flops.
aregisters [clk_digital pd_digital bit_digital]
+          [reset_digital ready_digital dout_digital]      sequencer_model

* output bridges
aoutputs   [reset_digital ready_digital dout_digital]
+          [reset_raw ready_raw dout_raw]                  sequencer_out
.model sequencer_out dac_bridge out_low=0        out_high={vddd}
+                               out_undef={vddd/2}  input_load=1f
+                               t_rise=0.1n      t_fall=0.1n

* output buffers
xbuf_reset int_reset reset_raw vddd vss sg13g2_buf_2
xbuf_ready ready     ready_raw vddd vss sg13g2_buf_2
xbuf_dout  dout      dout_raw  vddd vss sg13g2_buf_2

.ends sequencer_cosim
