* bias_wake: bias at each consumer after power-down release
*==============================================================================
* bias_wake.sp  Consumers' bias currents after power-down release
*==============================================================================
.param tramp=0.3u trel=0.5u tcheck={trel+1.5u} tstop=4.5u
.csparam tcheck={tcheck}
.csparam tstop={tstop}

* solver: KLU, which the supply ramp from zero needs at ss_cold and -40 C,
* where Sparse spent most of the run factoring. The ramp starts every node
* at zero, so the operating point is skipped (uic).
.option klu

*------------------------------------------------------------------------------
* Supplies through the pads, pd from the chip, phases held low
*------------------------------------------------------------------------------
vdda   vdds   0 pwl(0 0 {tramp} {vdd})
vddd   vddds  0 pwl(0 0 {tramp} {vddd})
rdda   vdds   vdda  0.1
rddd   vddds  vddd  0.1
vpd    pds    0 pwl(0 {vddd} {trel} {vddd} {trel+0.2n} 0)
rpd    pds    pd        50
vrst   rsts   0 {vddd}
rrst   rsts   int_reset 50
rphi1  phi1   0 50
rphi2  phi2   0 50

*------------------------------------------------------------------------------
* Photodiode at 6 uA, analog top, bit load
*------------------------------------------------------------------------------
* The light comes on at the end of the ramp: lit from zero supply, the
* junction stopped the run with "timestep too small" at tt and -40 C.
.include bench/photodiode.sp
xpd    vdda iin photodiode i0=0 t1={tramp} i1=6u
.include circuit/modulator.sp
xdut   vdda vddd 0 iin phi1 phi2 pd int_reset bit_d modulator
xload  load bit_d vddd 0 sg13g2_buf_1

.control
* Each consumer's own current is read as the drop across its degeneration
* resistor, so a gate line still settling through its filter capacitor
* counts, where the sink below it has long been final.
save v(vdda) v(xdut.xinput.sref) v(xdut.xint1.sref) v(xdut.xint2.sref)
+ v(xdut.xdac.gp) v(xdut.ib_dac) v(xdut.xcomp.sd)
tran 2n $&tstop uic

* consumer currents as drops
let drop_input = v(vdda) - v(xdut.xinput.sref)
let drop_i1    = v(vdda) - v(xdut.xint1.sref)
let drop_i2    = v(vdda) - v(xdut.xint2.sref)
let drop_dac   = v(xdut.xdac.gp) - v(xdut.ib_dac)
let drop_cmp   = v(vdda) - v(xdut.xcomp.sd)

* error 1.5 us after release, from the mean of the last 0.2 us
let tlast = tstop - 0.2u
let bias_error_pct = 0
foreach output input i1 i2 dac cmp
  meas tran early_$output find drop_$output at=$&tcheck
  meas tran final_$output avg  drop_$output from=$&tlast to=$&tstop
  let error_$output = 100 * abs(early_$output / final_$output - 1)
  let bias_error_pct = max(bias_error_pct, error_$output)
end
echo "error_input_pct = $&error_input"
echo "error_i1_pct = $&error_i1"
echo "error_i2_pct = $&error_i2"
echo "error_dac_pct = $&error_dac"
echo "error_cmp_pct = $&error_cmp"
echo "bias_error_pct = $&bias_error_pct"
rusage all
.endc
.end
