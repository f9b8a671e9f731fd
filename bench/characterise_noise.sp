* characterise_noise: frozen phases of the loop for .ac and .noise
*==============================================================================
* characterise_noise.sp  Frozen-phase noise and gain of the loop blocks
*==============================================================================
* ngspice has no periodic noise analysis, so each phase is frozen: the
* phases stand still at the levels of phi1 (copier a of each integrator
* samples) or of phi2 (copier b samples), and .noise reads the sampling
* gate. The holding gate is tied to the conveyor's drain y through a
* noiseless 10 Gohm resistor, which sets its operating point to the sampling
* copier's and leaves it floating on its capacitor above 100 Hz. p1, p2 and
* rst_a are static here, so they come from the bench instead of the phase
* gate, whose reset latch has two stable states at phi1 high. The DAC's
* code is static as well. Never set KLU here: it breaks .noise. At ss_cold
* the first Newton attempt of the operating point met a singular matrix at a
* resistor of the first integrator, so the solver starts with gmin stepping,
* and 1 Tohm from every node to ground keeps the matrix regular (its noise
* is below 0.2 fA/rtHz).
.option noopiter rshunt=1e12
.param iin=6u bitv=1 phase=1
.param p1v={vdd*(2-phase)} p2v={vdd*(phase-1)}
.param fstart=1k fstop=100g
.csparam phase={phase}
.csparam fstart={fstart}
.csparam fstop={fstop}

*------------------------------------------------------------------------------
* Supplies and static phases
*------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vpd   pds  0 0
rpd   pds  pd_a 50
vp1   p1s  0 {p1v}
rp1   p1s  p1 50
vp2   p2s  0 {p2v}
rp2   p2s  p2 50
vrst  rsts 0 0
rrst  rsts rst_a 50
vbit  bits  0 {bitv*vdd}
rbit  bits  bit   50
vbitb bitbs 0 {(1-bitv)*vdd}
rbitb bitbs bit_b 50

*------------------------------------------------------------------------------
* Photodiode, with a test source at its junction for the input stage's gain
*------------------------------------------------------------------------------
.include bench/photodiode.sp
xpd   vdda iin photodiode i0={iin}
ipd   vdda xpd.junction dc 0 ac 0

*------------------------------------------------------------------------------
* Loop blocks, ammeters at the input stage's outputs
*------------------------------------------------------------------------------
xbias vdda 0 pd_a ib_in ib_i1 ib_i2 ib_dac ib_cmp bias
xin   vdda 0 pd_a iin in1 in2 ib_in input_stage
vin1  in1  sum1 0
vin2  in2  sum2 0
xint1 vdda 0 p1 p2 rst_a pd_a sum1 sum2 dump ib_i1 integrator1
xint2 vdda 0 p1 p2 rst_a pd_a sum2 out2 dump ib_i2 integrator2
xcmp  vdda 0 p2 rst_a pd_a out2 cbit cbit_b ib_cmp comparator
xdac  vdda 0 pd_a bit bit_b dac1 dac2 dump ib_dac dac

* wire loads of the analog top
cw_sum1 sum1 0 60f
cw_sum2 sum2 0 60f
cw_out2 out2 0 20f
cw_dump dump 0 80f

* The DAC's outputs reach the summing nodes through noiseless 1 ohm
* resistors, across which .noise reads the DAC's output current in A.
rsd1  dac1 sum1 1 noisy=0
rsd2  dac2 sum2 1 noisy=0

*------------------------------------------------------------------------------
* Held gates and test currents into the summing nodes
*------------------------------------------------------------------------------
rha1  xint1.ga xint1.y 10g noisy=0
rhb1  xint1.gb xint1.y 10g noisy=0
rha2  xint2.ga xint2.y 10g noisy=0
rhb2  xint2.gb xint2.y 10g noisy=0
itest1 0 xint1.x dc 0 ac 0
itest2 0 xint2.x dc 0 ac 0

.control
set filetype=ascii

* gains at 100 kHz, and at 1 MHz for the group delay
alter itest1 acmag=1
ac lin 2 100k 1meg
wrdata characterise_ac_int1.txt v(xint1.ga) v(xint1.gb)
alter itest1 acmag=0
alter itest2 acmag=1
ac lin 2 100k 1meg
wrdata characterise_ac_int2.txt v(xint2.ga) v(xint2.gb)
alter itest2 acmag=0
if $&phase = 1
  alter ipd acmag=1
  ac lin 2 100k 1meg
  wrdata characterise_ac_input.txt i(vin1) i(vin2)
  alter ipd acmag=0
end

* spectra at the sampling gates, and of the DAC's outputs in phase 1
if $&phase = 1
  noise v(xint1.ga) itest1 dec 20 $&fstart $&fstop 1
  setplot previous
  write characterise_noise_int1.raw
  noise v(xint2.ga) itest2 dec 20 $&fstart $&fstop 1
  setplot previous
  write characterise_noise_int2.raw
  noise v(dac1,sum1) itest1 dec 20 $&fstart $&fstop 1
  setplot previous
  write characterise_noise_dac1.raw
  noise v(dac2,sum2) itest2 dec 20 $&fstart $&fstop 1
  setplot previous
  write characterise_noise_dac2.raw
else
  noise v(xint1.gb) itest1 dec 20 $&fstart $&fstop 1
  setplot previous
  write characterise_noise_int1.raw
  noise v(xint2.gb) itest2 dec 20 $&fstart $&fstop 1
  setplot previous
  write characterise_noise_int2.raw
end
rusage all
.endc
.end
