* int1_loop: first integrator's copier loop, 1 uA step while sampling
.param tper=48.83n tph=23.4n tgap=1n tfirst=10n
.param iin=0
.csparam tper={tper}
.csparam tph={tph}
.csparam tgap={tgap}
.csparam tfirst={tfirst}

* solver: KLU. At ss_cold Sparse 1.3 spent most of this bench factoring;
* KLU reads the same figures at every corner (design notes, section 2.24).
.option klu

* supplies and control
vdda  vdda 0 {vdd}
vpd   pds  0 0
rpd   pds  pd_a 50
vrst  rsts 0 pwl(0 {vdd} {tfirst+2*tper+tph/2} {vdd} {tfirst+2*tper+tph/2+0.2n} 0)
rrst  rsts rst_in 50
vbit  bits 0 0
rbit  bits bit 50
vbitb bitbs 0 {vdd}
rbitb bitbs bit_b 50

* phases
vphi1 p1s  0 pulse(0 {vdd} {tfirst-0.1n} 0.2n 0.2n {tph-0.2n} {tper})
vphi2 p2s  0 pulse(0 {vdd} {tfirst+tph+tgap-0.1n} 0.2n 0.2n {tph-0.2n} {tper})
rphi1 p1s  phi1 50
rphi2 p2s  phi2 50

* photodiode at 0 or 1 uA, so the copier moves by 1 uA more each phase
.include bench/photodiode.sp
xpd   vdda iin photodiode i0={iin}

* integrator1 with its real sources and integrator2 as load, DAC held at 0
xpg   vdda 0 phi1 phi2 pd_a rst_in p1 p2 rst_a phase_gate
xbias vdda 0 pd_a ib_in ib_i1 ib_i2 ib_dac ib_cmp bias
xin   vdda 0 pd_a iin sum1 sum2 ib_in input_stage
xint1 vdda 0 p1 p2 rst_a pd_a sum1 sum2 dump ib_i1 integrator1
xint2 vdda 0 p1 p2 rst_a pd_a sum2 out2 dump ib_i2 integrator2
xcmp  vdda 0 p2 rst_a pd_a out2 cbit cbit_b ib_cmp comparator
xdac  vdda 0 pd_a bit bit_b sum1 sum2 dump ib_dac dac

.control
save v(xint1.ga)
echo "$&tper $&tph $&tgap $&tfirst" > int1_loop_timing.txt
tran 0.1n 300n
wrdata int1_loop_base.txt v(xint1.ga)
alterparam iin=1u
rusage all
reset
tran 0.1n 300n
wrdata int1_loop_step.txt v(xint1.ga)
rusage all
.endc
.end
