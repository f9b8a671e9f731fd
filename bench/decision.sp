* decision  comparator on a real INT2 copy, DAC into the real integrators
*==============================================================================
* decision.sp  Decision delay and DAC settling after the fall of p2
*==============================================================================
.param tper=48.83n tph=23.4n tgap=1n tfirst=20n
.param isig=0.5u ioff=0 kcopy=-0.5
.param unit={1u/kcopy} ucal={(isig-ioff)/kcopy}
.param tstop={tfirst+14*tper}
.csparam tfirst={tfirst}
.csparam tper={tper}
.csparam tstop={tstop}
.csparam isig={isig}

*------------------------------------------------------------------------------
* Supplies, with ammeters on the blocks under test
*------------------------------------------------------------------------------
vdda   vdda   0     {vdd}
vddd   vddd   0     {vddd}
vamc   vdda   vdda_cmp 0
vamd   vdda   vdda_dac 0

*------------------------------------------------------------------------------
* Phase clocks and controls, 50 ohm and 200 ps edges
*------------------------------------------------------------------------------
* rst_in falls in the middle of phi1 of cycle 2, so rst_a falls at its end
vphi1  s_phi1 0 pulse(0 {vdd} {tfirst-0.1n} 0.2n 0.2n {tph-0.2n} {tper})
vphi2  s_phi2 0 pulse(0 {vdd} {tfirst+tph+tgap-0.1n} 0.2n 0.2n {tph-0.2n} {tper})
vrst   s_rst  0 pwl(0 {vdd} {tfirst+2*tper+tph/2} {vdd} {tfirst+2*tper+tph/2+0.2n} 0)
vpd    s_pd   0 0
rphi1  s_phi1 phi1   50
rphi2  s_phi2 phi2   50
rrst   s_rst  rst_in 50
rpd    s_pd   pd_a   50

*------------------------------------------------------------------------------
* Loop blocks, DAC loaded by the integrators and the dump copier
*------------------------------------------------------------------------------
* 10 uA of light balances the first integrator under the 1010 code.
.include bench/photodiode.sp
xpd    vdda   iin   photodiode i0=10u
xbias  vdda 0 pd_a ib_in ib_i1 ib_i2 ib_dac ib_cmp bias
xpg    vdda 0 phi1 phi2 pd_a rst_in p1 p2 rst_a phase_gate
xin    vdda 0 pd_a iin sum1 sum2 ib_in input_stage
xint1  vdda 0 p1 p2 rst_a pd_a sum1 sum2 dump ib_i1 integrator1
xint2  vdda 0 p1 p2 rst_a pd_a sum2 out2 dump ib_i2 integrator2
xcmp   vdda_cmp 0 p2 rst_a pd_a cin bit bit_b ib_cmp comparator
xdac   vdda_dac 0 pd_a bit bit_b dac1 dac2 dump ib_dac dac
va1    sum1   dac1  0
va2    sum2   dac2  0
xld    vdda vddd 0 bit bit_d level_down
xkit   kit_y  bit_d vddd 0 sg13g2_buf_1

* The loop's own second integrator takes a DAC step of 12.5 uA a decision,
* so its copy cannot hold +-0.5 uA. It returns its copy to the dump node,
* and a second integrator2 of its own drives the comparator.
vret   out2   dump  0

*------------------------------------------------------------------------------
* Second integrator that drives the comparator
*------------------------------------------------------------------------------
* Its summing node takes a bench current in each phi1, set so that the copy
* reads isig in cycle 3 and then steps by -+1 uA a cycle, which gives
* +-isig at every decision from cycle 3 on. ioff is the copy's own offset in
* reset, read from the operating point before the run.
xbias2 vdda 0 pd_a vdda vdda ib_d vdda vdda bias
xint2d vdda 0 p1 p2 rst_a pd_a sumd outd dump ib_d integrator2
vcopy  outd   cin   0
.param m3={tfirst+2*tper+1.5*tph+tgap}
isig   0      sumd  pwl(0 0 {m3} 0 {m3+0.2n} {ucal}
+ {m3+tper} {ucal}       {m3+tper+0.2n} {-unit}
+ {m3+2*tper} {-unit}    {m3+2*tper+0.2n} {unit}
+ {m3+3*tper} {unit}     {m3+3*tper+0.2n} {-unit}
+ {m3+4*tper} {-unit}    {m3+4*tper+0.2n} {unit}
+ {m3+5*tper} {unit}     {m3+5*tper+0.2n} {-unit}
+ {m3+6*tper} {-unit}    {m3+6*tper+0.2n} {unit}
+ {m3+7*tper} {unit}     {m3+7*tper+0.2n} {-unit}
+ {m3+8*tper} {-unit}    {m3+8*tper+0.2n} {unit}
+ {m3+9*tper} {unit}     {m3+9*tper+0.2n} {-unit}
+ {m3+10*tper} {-unit}   {m3+10*tper+0.2n} {unit}
+ {m3+11*tper} {unit}    {m3+11*tper+0.2n} 0)
csig   sumd   0     50f

*------------------------------------------------------------------------------
* Estimated wire loads of the top
*------------------------------------------------------------------------------
cw_sum1 sum1  0 60f
cw_sum2 sum2  0 60f
cw_cin  cin   0 20f
cw_dump dump  0 80f
cw_p1   p1    0 100f
cw_p2   p2    0 100f
cw_bit  bit   0 30f
cw_bitb bit_b 0 30f

.control
save v(vdda) v(p2) v(bit) v(bit_b) i(vcopy) i(va1) i(va2)

* copy offset in reset
op
let copy_offset = i(vcopy)
let copy_offset_ua = 1e6*copy_offset
echo "copy_offset_ua = $&copy_offset_ua"
alterparam ioff=$&copy_offset
reset
tran 0.05n $&tstop

meas tran va find v(vdda) at=1n
let ha = va/2
let idac1 = -i(va1)
let copy = i(vcopy)

* decisions 4 to 13 (cycles 3 to 12) read +-isig
let nok = 0
let worst = 0
let worst_bit = 0
let copy_min = 1
let copy_max = 0
let k = 4
while k le 13
  meas tran tf when v(p2)=ha fall=$&k
  let tcopy = tf - 0.5n
  meas tran cv find copy at=$&tcopy
  let copy_min = min(copy_min, abs(cv))
  let copy_max = max(copy_max, abs(cv))
  let tlv = tf + 20n
  meas tran lvl find idac1 at=$&tlv
  let want = k % 2 eq 0
  meas tran bv find v(bit) at=$&tlv
  let got = bv gt ha
  let nok = nok + (got eq want)
  meas tran tb when v(bit)=ha cross=1 from=$&tf
  let worst_bit = max(worst_bit, tb - tf)
  let err1 = abs(idac1 - lvl) - 0.001*abs(lvl)
  let tend = tf + 15n
  meas tran ts when err1=0 fall=last from=$&tf to=$&tend
  let worst = max(worst, ts - tf)
  let k = k + 1
end
let decide_ns = 1e9*worst_bit
let dac_settle_ns = 1e9*worst
let copy_min_ua = 1e6*copy_min
let copy_max_ua = 1e6*copy_max
let bit_ok = nok eq 10
echo "copy_min_ua = $&copy_min_ua"
echo "copy_max_ua = $&copy_max_ua"
echo "decide_ns = $&decide_ns"
echo "dac_settle_ns = $&dac_settle_ns"
echo "bit_ok = $&bit_ok"
rusage all
.endc
.end
