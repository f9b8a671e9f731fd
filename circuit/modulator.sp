*==============================================================================
* modulator.sp  Analog top of the SI delta-sigma modulator
*==============================================================================
.subckt modulator vdda vddd vss iin phi1 phi2 pd int_reset bit_d

* control into the VDDA domain
xlupd  vdda vddd vss pd        pd_a    level_up
xlurst vdda vddd vss int_reset rst_in  level_up
xphase vdda vss phi1 phi2 pd_a rst_in p1 p2 rst_a phase_gate

* reference
xbias  vdda vss pd_a ib_in ib_i1 ib_i2 ib_dac ib_cmp bias

* loop
xinput vdda vss pd_a iin sum1 sum2 ib_in input_stage
xint1  vdda vss p1 p2 rst_a pd_a sum1 sum2 dump ib_i1 integrator1
xint2  vdda vss p1 p2 rst_a pd_a sum2 out2 dump ib_i2 integrator2
xcomp  vdda vss p2 rst_a pd_a out2 bit bit_b ib_cmp comparator
xdac   vdda vss pd_a bit bit_b sum1 sum2 dump ib_dac dac

* bit into the VDDD domain
xldbit vdda vddd vss bit bit_d level_down

* estimated wire loads
cw_sum1  sum1  vss 60f
cw_sum2  sum2  vss 60f
cw_out2  out2  vss 20f
cw_dump  dump  vss 80f
cw_p1    p1    vss 100f
cw_p2    p2    vss 100f
cw_bit   bit   vss 30f
cw_bitb  bit_b vss 30f
.ends modulator
