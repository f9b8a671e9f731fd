*==============================================================================
* clockgen.sp  Bench clock generator: phases, clk and pd
*==============================================================================
* pd falls at t0. It is registered on the free-running clock from which clk
* is gated, so the first clk edge comes exactly one period later. clk rises in
* the middle of phi1. Every output leaves through 50 ohm with 200 ps edges.
* pd is high at time 0, so the operating point is the power-down state. It
* drops for 1 ns at the start and rises again, because the Icarus model in
* d_cosim misses a reset that is already asserted when the run starts.
.subckt clockgen phi1 phi2 clk pd vss params: t0=200n tper=48.83n tph=23.4n tgap=1n
.param tedge=0.2n
.param tclk={t0+tper}
.param tp1={tclk-tph/2}

vpd   pds  vss pwl(0 {vddd} 1n {vddd} {1e-9+tedge} 0 2n 0 {2e-9+tedge} {vddd}
+               {t0-tedge/2} {vddd} {t0+tedge/2} 0)
vclk  clks vss pulse(0 {vddd} {tclk-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
vphi1 p1s  vss pulse(0 {vdd}  {tp1-tedge/2} {tedge} {tedge} {tph-tedge} {tper})
vphi2 p2s  vss pulse(0 {vdd}  {tp1+tph+tgap-tedge/2} {tedge} {tedge} {tph-tedge} {tper})

rpd   pds  pd   50
rclk  clks clk  50
rphi1 p1s  phi1 50
rphi2 p2s  phi2 50
.ends clockgen
