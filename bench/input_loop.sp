input_loop: regulated input stage driven by the photodiode model
*==============================================================================
* input_loop.sp  Input regulation loop, steps at both ends of the span
*==============================================================================
.include bench/photodiode.sp
.param t1=0.6u t2=1.2u t3=1.8u t4=2.4u

*------------------------------------------------------------------------------
* Supplies, power-down, bias
*------------------------------------------------------------------------------
vdda   vdda 0 {vdd}
vpd    pds  0 0
rpd    pds  pd_a 50
xbias  vdda 0 pd_a ib vdda vdda vdda vdda bias

*------------------------------------------------------------------------------
* Photodiode and device under test
*------------------------------------------------------------------------------
* iprobe carries only the small-signal drive and the operating point of the
* high-end AC run. It is zero during the transient.
xpd    vdda pdn photodiode i0=0 i1=1u i2=10u i3=19u i4=20u t1={t1} t2={t2} t3={t3} t4={t4}
iprobe vdda pdn dc 0 ac 1
vpin   pdn  iin 0
xdut   vdda 0 pd_a iin in1 in2 ib input_stage

*------------------------------------------------------------------------------
* Stand-in integrator inputs, 60 uA diodes near 1.0 V
*------------------------------------------------------------------------------
iload  vbl  0 60u
xpl    vbl  vbl  sl   vdda sg13_hv_pmos w=20u l=1u
xrl    vdda sl   vdda rppd w=1u l=19u
xpl1   ld1  vbl  sl1  vdda sg13_hv_pmos w=20u l=1u
xrl1   vdda sl1  vdda rppd w=1u l=19u
xnl1   ld1  ld1  0    0    sg13_hv_nmos w=8u  l=1u
xpl2   ld2  vbl  sl2  vdda sg13_hv_pmos w=20u l=1u
xrl2   vdda sl2  vdda rppd w=1u l=19u
xnl2   ld2  ld2  0    0    sg13_hv_nmos w=8u  l=1u
vam1   ld1  in1  0
vam2   ld2  in2  0

.control
save i(vpin) i(vam1) i(vam2) v(iin) v(xdut.vg) v(in1)

*------------------------------------------------------------------------------
* Loop gain and closed-loop pole, dark and at 20 uA
*------------------------------------------------------------------------------
op
let vin_dark = v(iin)
set v_iin = "$&vin_dark"
ac dec 20 100k 1g
let loop = abs(v(xdut.vg) / v(iin))
let pin = abs(i(vpin))
let out = abs(i(vam1))
meas ac loop_dark find loop at=100k
meas ac pin0_dark find pin at=100k
let r3 = pin0_dark / sqrt(2)
meas ac pole_dark when pin=$&r3 fall=last
meas ac out0_dark find out at=100k
let r3 = out0_dark / sqrt(2)
meas ac opole_dark when out=$&r3 fall=last
meas ac opeak_dark max out
let f_mhz = pole_dark * 1e-6
let fo_mhz = opole_dark * 1e-6
let pk_db = db(opeak_dark / out0_dark)
set loop_gain_dark = "$&loop_dark"
set pole_dark_mhz = "$&f_mhz"
set out_pole_dark_mhz = "$&fo_mhz"
set out_peak_dark_db = "$&pk_db"

alter iprobe dc=20u
op
let vg_high = v(xdut.vg)
set v_vg_high = "$&vg_high"
ac dec 20 100k 1g
let loop = abs(v(xdut.vg) / v(iin))
let pin = abs(i(vpin))
let out = abs(i(vam1))
meas ac loop_high find loop at=100k
meas ac pin0_high find pin at=100k
let r3 = pin0_high / sqrt(2)
meas ac pole_high when pin=$&r3 fall=last
meas ac out0_high find out at=100k
let r3 = out0_high / sqrt(2)
meas ac opole_high when out=$&r3 fall=last
meas ac opeak_high max out
let f_mhz = pole_high * 1e-6
let fo_mhz = opole_high * 1e-6
let pk_db = db(opeak_high / out0_high)
set loop_gain_high = "$&loop_high"
set pole_high_mhz = "$&f_mhz"
set out_pole_high_mhz = "$&fo_mhz"
set out_peak_high_db = "$&pk_db"
alter iprobe dc=0

*------------------------------------------------------------------------------
* Steps 0 to 1 uA and 19 to 20 uA, static gain and offset
*------------------------------------------------------------------------------
tran 0.1n 3u
let ierr = i(vam1) - i(vpin)
meas tran off1     avg ierr     from=0.4u to=0.6u
meas tran i1_0     avg i(vam1)  from=0.4u to=0.6u
meas tran i2_0     avg i(vam2)  from=0.4u to=0.6u
meas tran pin_0    avg i(vpin)  from=0.4u to=0.6u
meas tran i1_1     avg i(vam1)  from=1.1u to=1.2u
meas tran i1_10    avg i(vam1)  from=1.7u to=1.8u
meas tran i2_10    avg i(vam2)  from=1.7u to=1.8u
meas tran pin_10   avg i(vpin)  from=1.7u to=1.8u
meas tran i1_19    avg i(vam1)  from=2.3u to=2.4u
meas tran i1_20    avg i(vam1)  from=2.9u to=3.0u
meas tran peak_low  max i(vam1) from=0.6u to=1.0u
meas tran peak_high max i(vam1) from=2.4u to=2.8u

let os_low  = (peak_low  - i1_1)  / (i1_1  - i1_0)  * 100
let os_high = (peak_high - i1_20) / (i1_20 - i1_19) * 100
let os_low  = os_low  * (os_low  gt 0)
let os_high = os_high * (os_high gt 0)
let os      = os_low * (os_low ge os_high) + os_high * (os_high gt os_low)
let gain1   = (i1_10 - i1_0) / (pin_10 - pin_0)
let gain2   = (i2_10 - i2_0) / (pin_10 - pin_0)
let off_na  = off1 * 1e9
echo "overshoot_pct = $&os"
echo "overshoot_low_pct = $&os_low"
echo "overshoot_high_pct = $&os_high"
echo "gain1 = $&gain1"
echo "gain2 = $&gain2"
echo "offset1_na = $&off_na"
echo "loop_gain_dark = $loop_gain_dark"
echo "loop_gain_high = $loop_gain_high"
echo "pole_dark_mhz = $pole_dark_mhz"
echo "pole_high_mhz = $pole_high_mhz"
echo "out_pole_dark_mhz = $out_pole_dark_mhz"
echo "out_pole_high_mhz = $out_pole_high_mhz"
echo "out_peak_dark_db = $out_peak_dark_db"
echo "out_peak_high_db = $out_peak_high_db"
echo "v_iin = $v_iin"
echo "v_vg_high = $v_vg_high"
.endc
.end
