* dac_levels: the loop's blocks converting iin, the DAC's levels and reference
*==============================================================================
* dac_levels.sp  DAC levels and reference current in the loop
*==============================================================================
* The loop of bench/characterise_loop.sp, cut to the cycles that the DAC's
* levels need, with one more 0 V ammeter in the reference line from the bias
* to the DAC and the Sparse solver. Its levels are read at the end of each
* phi1, after a 1 and after a 0, from cycle 3 on.
.param tper=48.83n tph=23.4n tgap=1n tfirst=10n
.param iin=6u cycles=16
.param tend={tfirst+(cycles+3)*tper}
.csparam tper={tper}
.csparam tph={tph}
.csparam tgap={tgap}
.csparam tfirst={tfirst}
.csparam tend={tend}

* Sparse, gmin stepping first. Neither solver runs every mismatch draw:
* KLU found no operating point for one draw where Sparse did, and Sparse
* stopped with "timestep too small" in another that KLU ran. dac_levels.py
* therefore runs a draw that stops under Sparse once more with KLU, which
* read the same levels to 1 pA in a draw that both ran.
.option noopiter

*------------------------------------------------------------------------------
* Supplies and control
*------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vpd   pds  0 0
rpd   pds  pd_a 50
vrst  rsts 0 pwl(0 {vdd} {tfirst+2*tper+tph/2} {vdd} {tfirst+2*tper+tph/2+0.2n} 0)
rrst  rsts rst_in 50

*------------------------------------------------------------------------------
* Phases
*------------------------------------------------------------------------------
vphi1 p1s  0 pulse(0 {vdd} {tfirst-0.1n} 0.2n 0.2n {tph-0.2n} {tper})
vphi2 p2s  0 pulse(0 {vdd} {tfirst+tph+tgap-0.1n} 0.2n 0.2n {tph-0.2n} {tper})
rphi1 p1s  phi1 50
rphi2 p2s  phi2 50

*------------------------------------------------------------------------------
* Photodiode
*------------------------------------------------------------------------------
.include bench/photodiode.sp
xpd   vdda iin photodiode i0={iin}

*------------------------------------------------------------------------------
* Loop, wired as the analog top
*------------------------------------------------------------------------------
xpg   vdda 0 phi1 phi2 pd_a rst_in p1 p2 rst_a phase_gate
xbias vdda 0 pd_a ib_in ib_i1 ib_i2 ib_dac ib_cmp bias
xin   vdda 0 pd_a iin in1 in2 ib_in input_stage
vin1  in1  sum1 0
vin2  in2  sum2 0
xint1 vdda 0 p1 p2 rst_a pd_a sum1 out1 dump ib_i1 integrator1
vout1 out1 sum2 0
xint2 vdda 0 p1 p2 rst_a pd_a sum2 out2 dump ib_i2 integrator2
vout2 out2 cin 0
xcmp  vdda 0 p2 rst_a pd_a cin bit bit_b ib_cmp comparator
vref  ib_dac_in ib_dac 0
xdac  vdda 0 pd_a bit bit_b dac1 dac2 dump ib_dac_in dac
vdac1 dac1 sum1 0
vdac2 dac2 sum2 0
xldbit vdda vddd 0 bit bit_d level_down

* wire loads of the analog top
cw_sum1 sum1  0 60f
cw_sum2 sum2  0 60f
cw_out2 cin   0 20f
cw_dump dump  0 80f
cw_p1   p1    0 100f
cw_p2   p2    0 100f
cw_bit  bit   0 30f
cw_bitb bit_b 0 30f

.control
save i(vin1) i(vdac1) i(vdac2) i(vref) v(bit)
echo "$&tper $&tph $&tgap $&tfirst" > dac_levels_timing.txt
tran 1n $&tend
wrdata dac_levels.txt i(vin1) i(vdac1) i(vdac2) i(vref) v(bit)
rusage all
.endc
.end
