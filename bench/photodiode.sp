*==============================================================================
* photodiode.sp  Monitor photodiode with junction and pad load
*==============================================================================
* The photocurrent steps from i0 through i1..i4 at t1..t4, each edge tedge
* long. Unused steps keep their default times, which lie beyond any run.
* A tone of peak ia at fa, starting at ta, adds to the steps.
.subckt photodiode cathode anode i0=0 i1=0 i2=0 i3=0 i4=0
+ t1=1 t2=2 t3=3 t4=4 tedge=200p ia=0 fa=1 ta=0

* photocurrent
iph    cathode junction pwl(0 {i0} {t1} {i0} {t1+tedge} {i1} {t2} {i1} {t2+tedge} {i2}
+                           {t3} {i2} {t3+tedge} {i3} {t4} {i3} {t4+tedge} {i4})
itone  cathode junction sin(0 {ia} {fa} {ta})

* junction, dark current, shunt and series resistance, pad
* The dark current is a source of its own because a diode's saturation current
* would grow a thousandfold by 85 C. The junction's 8 pF at zero bias
* (m 0.5, vj 0.6) reads 5.4 to 5.1 pF at the 0.7 to 0.9 V of reverse bias
* that the input stage holds (ff_hot to ss_cold), and the signal moves that
* bias by millivolts, so the largest stands beside the diode as a linear
* capacitor. The diode clamps the junction when the input stage is off and
* the light forward-biases it. Without the shunt the junction is a node
* that only a reverse-biased diode holds (design notes, section 2.25).
dj     junction cathode photojunction
cj     junction cathode 5.4p                     ; junction at 0.7 V of reverse bias
idark  cathode  junction 1n
rsh    junction cathode 10g                      ; 0.1 nA at 1 V of reverse bias
rs     junction anode 20
cpad   anode    0     1p

.model photojunction d is=1e-18 n=1
.ends photodiode
