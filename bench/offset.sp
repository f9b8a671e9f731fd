* offset: reading at zero input, DAC code one in ten
.param tper=48.83n tph=23.4n tgap=1n tfirst=1.6u
.csparam tper={tper}
.csparam tph={tph}
.csparam tgap={tgap}
.csparam tfirst={tfirst}

* run ends 0.5 ns after the last reading, in cycle 24
.csparam tstop={tfirst+24*tper+tph-0.5n}

* solver: KLU, which reads the same offset as Sparse 1.3 (design notes,
* section 2.24)
.option klu

* supplies and control
* The supply ramps up from zero and the bias starts up before the first
* phase: with some mismatch draws the operating point at full supply fails
* (timestep too small at the photodiode junction), and a ramp from zero has
* a trivial one. The first phase comes 1.4 us after the release of pd, and
* the integrators leave reset 1.5 us after it, as in a conversion, where
* they leave it on the 32nd clock edge (1.56 us). By then the input stage's
* 2 pF at vna has charged from its 2 uA and its output filter has settled;
* 0.3 us after the release they had not, and the drift read 7 to 10 % of
* span at tt in every mismatch sample (design notes, section 2.26).
vdda  vdda 0 pwl(0 0 100n {vdd})
* pd follows the supply up and falls at 200 ns, which arms the reference's
* start-up as a wake-up does.
vpd   pds  0 pwl(0 0 100n {vdd} 200n {vdd} 200.2n 0)
rpd   pds  pd_a 50
vrst  rsts 0 pwl(0 {vdd} {tfirst+2*tper+tph/2} {vdd} {tfirst+2*tper+tph/2+0.2n} 0)
rrst  rsts rst_in 50

* phases
vphi1 p1s  0 pulse(0 {vdd} {tfirst-0.1n} 0.2n 0.2n {tph-0.2n} {tper})
vphi2 p2s  0 pulse(0 {vdd} {tfirst+tph+tgap-0.1n} 0.2n 0.2n {tph-0.2n} {tper})
rphi1 p1s  phi1 50
rphi2 p2s  phi2 50

* DAC code 1 in 10, set by a comparator of its own whose latch drives the
* DAC's bit and bit_b as in the loop, with the latch's own edges and timing.
* Its input is forced to +-5 uA, twelve times the sigma of the comparator's
* threshold (0.41 uA), so the pattern holds in every mismatch sample: the
* current into cdrv is +5 uA through the phi2 of the cycle before each DAC
* one. An ideal 10 uA sink stands in for this comparator's bias output.
vxn   vx    0   1.0
ipat  vx    cdrv pulse(-5u 5u {tfirst+2*tper+5n} 1n 1n {tper-2n} {10*tper})
rdrv  vx    cdrv 1meg
cdrv  cdrv  0   50f
ibd   ib_drv 0  10u

* dark photodiode
.include bench/photodiode.sp
xpd   vdda iin photodiode i0=0

* input stage, DAC, integrator1, integrator2 as load
xpg   vdda 0 phi1 phi2 pd_a rst_in p1 p2 rst_a phase_gate
xbias vdda 0 pd_a ib_in ib_i1 ib_i2 ib_dac ib_cmp bias
xin   vdda 0 pd_a iin sum1 sum2 ib_in input_stage
xint1 vdda 0 p1 p2 rst_a pd_a sum1 out1 dump ib_i1 integrator1
vout1 out1 sum2 0
xint2 vdda 0 p1 p2 rst_a pd_a sum2 out2 dump ib_i2 integrator2
xcmp  vdda 0 p2 rst_a pd_a out2 cbit cbit_b ib_cmp comparator
xcmpd vdda 0 p2 rst_a pd_a cdrv bit bit_b ib_drv comparator
xdac  vdda 0 pd_a bit bit_b sum1 sum2 dump ib_dac dac

.control
save i(vout1) v(bit)
echo "$&tper $&tph $&tgap $&tfirst" > offset_timing.txt
tran 0.5n $&tstop
wrdata offset_run.txt i(vout1) v(bit)
rusage all
.endc
.end
