* overload: recovery of the loop from 30 uA for 300 cycles back to 10 uA
*==============================================================================
* overload.sp  Loop without the sequencer through an overload
*==============================================================================
* One run holds both records. After the release of reset the loop converts
* 10 uA undisturbed for 16 + 128 cycles, which is the reference. The light
* then steps to 30 uA for 300 cycles and back to 10 uA, and the run goes on
* for the recovery time and the 128 outputs judged after it.
.param tper=48.83n tph=23.4n tgap=1n tfirst=10n
.param iin=10u iover=30u
.param nskip=16 nwindow=128 nover=300 nrecover=32
.param first=3
.param tover={tfirst+(first+nskip+nwindow)*tper-tper/4}
.param tback={tover+nover*tper}
.param tend={tfirst+(first+nskip+2*nwindow+nover+nrecover)*tper+tper/2}
.csparam tper={tper}
.csparam tph={tph}
.csparam tfirst={tfirst}
.csparam first={first}
.csparam nskip={nskip}
.csparam nwindow={nwindow}
.csparam nover={nover}
.csparam tend={tend}

* solver: KLU. With Sparse 1.3 the run at ss_cold spent more than half its
* time factoring the matrix; KLU gave the same decisions (design notes,
* section 2.22). decision and comparator_reset keep Sparse: at ss_cold KLU
* failed the operating point of the first and stalled the second.
.option klu

*------------------------------------------------------------------------------
* Supplies and control
*------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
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
* Photodiode, steps in phi2 while the input goes to the dump node
*------------------------------------------------------------------------------
.include bench/photodiode.sp
xpd   vdda iin photodiode i0={iin} i1={iover} i2={iin} t1={tover} t2={tback}

*------------------------------------------------------------------------------
* Loop without the sequencer
*------------------------------------------------------------------------------
xpg   vdda 0 phi1 phi2 pd_a rst_in p1 p2 rst_a phase_gate
xbias vdda 0 pd_a ib_in ib_i1 ib_i2 ib_dac ib_cmp bias
xin   vdda 0 pd_a iin sum1 sum2 ib_in input_stage
xint1 vdda 0 p1 p2 rst_a pd_a sum1 sum2 dump ib_i1 integrator1
xint2 vdda 0 p1 p2 rst_a pd_a sum2 out2 dump ib_i2 integrator2
xcmp  vdda 0 p2 rst_a pd_a out2 bit bit_b ib_cmp comparator
xdac  vdda 0 pd_a bit bit_b sum1 sum2 dump ib_dac dac

.control
save v(bit)
echo "$&tper $&tph $&tfirst $&first $&nskip $&nwindow $&nover" > overload_timing.txt
tran 1n $&tend
wrdata overload.txt v(bit)
rusage all
.endc
.end
