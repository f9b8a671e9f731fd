* startup: bias after a supply ramp with pd low, with pd high, and after a dip
*==============================================================================
* startup.sp  Reference start-up from any supply and pd state
*==============================================================================
* Each case ends with the bias judged 1.5 us after the supplies are back:
*   ramp  VDDA ramps in 1 us with pd low and VDDD absent, VDDD follows at 1.2 us
*   pd    both supplies ramp in 1 us with pd high, pd falls at 1.2 us
*   dip   converting, VDDA falls from full supply to 1.5 V for 1 us at 1.2 us
* With VDDD absent the pd shifter's latch settles at random, so the ramp case
* holds either state until VDDD arrives.
.param tper=48.83n
.param tramp=1u tdip=10 vdip={vdd} tvddd=1.2u pdhigh=0 tpd=1.2u clocks=0 tclk=0.3u trst=10

* solver: KLU. At ss_cold Sparse 1.3 spent more than half of this bench
* factoring; KLU reads the same figures (design notes, section 2.24).
.option klu

*------------------------------------------------------------------------------
* Supplies, pd and int_reset from the chip, phases from the clock generator
*------------------------------------------------------------------------------
vdda  vdda 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+0.1u} {vdip} {tdip+1.1u} {vdip} {tdip+1.2u} {vdd})
vddd  vddd 0 pwl(0 0 {tvddd} 0 {tvddd+0.1u} {vddd})
vpd   pds  0 pwl(0 {pdhigh*vddd} {tpd} {pdhigh*vddd} {tpd+0.2n} 0)
vrst  rsts 0 pwl(0 {vddd} {trst} {vddd} {trst+0.2n} 0)
rpd   pds  pd        50
rrst  rsts int_reset 50
vphi1 p1s  0 pulse(0 {vdd*clocks} {tclk} 0.2n 0.2n 23.2n {tper})
vphi2 p2s  0 pulse(0 {vdd*clocks} {tclk+24.4n} 0.2n 0.2n 23.2n {tper})
rphi1 p1s  phi1 50
rphi2 p2s  phi2 50

*------------------------------------------------------------------------------
* Photodiode at 6 uA, analog top, bit load
*------------------------------------------------------------------------------
.include bench/photodiode.sp
xpd   vdda iin photodiode i0=6u
.include circuit/modulator.sp
xdut  vdda vddd 0 iin phi1 phi2 pd int_reset bit_d modulator
xload load bit_d vddd 0 sg13g2_buf_1

.control
* bias outputs: the five sinks' degeneration nodes (I R to ground) and the
* integrators' copier sources (I R below VDDA); the first integrator's dump
* copier source is the same device on the same gate line, on a named net
* columns: vdda, sinks in, i1, i2, dac, cmp, copier sources int1, int2
* each case: check time, end of run

* ramp with pd low and VDDD absent
save v(vdda) v(xdut.xbias.sin) v(xdut.xbias.s1) v(xdut.xbias.s2) v(xdut.xbias.dac_src) v(xdut.xbias.scmp) v(xdut.xint1.sdj) v(xdut.xint2.sja)
tran 2n 3.6u
wrdata startup_ramp.txt v(vdda) v(xdut.xbias.sin) v(xdut.xbias.s1) v(xdut.xbias.s2) v(xdut.xbias.dac_src) v(xdut.xbias.scmp) v(xdut.xint1.sdj) v(xdut.xint2.sja)
echo "2.8e-6 3.6e-6" > startup_ramp_times.txt

* ramp with pd high, released at 1.2 us
alterparam pdhigh = 1.0
alterparam tvddd = 1n
rusage all
reset
save v(vdda) v(xdut.xbias.sin) v(xdut.xbias.s1) v(xdut.xbias.s2) v(xdut.xbias.dac_src) v(xdut.xbias.scmp) v(xdut.xint1.sdj) v(xdut.xint2.sja)
tran 2n 3.6u
wrdata startup_pd.txt v(vdda) v(xdut.xbias.sin) v(xdut.xbias.s1) v(xdut.xbias.s2) v(xdut.xbias.dac_src) v(xdut.xbias.scmp) v(xdut.xint1.sdj) v(xdut.xint2.sja)
echo "2.7e-6 3.6e-6" > startup_pd_times.txt

* dip while converting, phases from 0.3 us plus 12 periods, on the grid of
* the other cases and just over two periods before the release
alterparam tramp = 0.1u
alterparam tpd = 0.2u
alterparam clocks = 1
alterparam tclk = 0.88596u
alterparam trst = 1u
alterparam tdip = 1.2u
alterparam vdip = 1.5
rusage all
reset
save v(vdda) v(xdut.xbias.sin) v(xdut.xbias.s1) v(xdut.xbias.s2) v(xdut.xbias.dac_src) v(xdut.xbias.scmp) v(xdut.xint1.sdj) v(xdut.xint2.sja)
tran 0.5n 4.4u
wrdata startup_dip.txt v(vdda) v(xdut.xbias.sin) v(xdut.xbias.s1) v(xdut.xbias.s2) v(xdut.xbias.dac_src) v(xdut.xbias.scmp) v(xdut.xint1.sdj) v(xdut.xint2.sja)
echo "3.9e-6 4.4e-6" > startup_dip_times.txt
echo "48.83e-9" > startup_period.txt
rusage all
.endc
.end
