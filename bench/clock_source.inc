* ==============================================================================
* clock_source.inc  100 kHz clock stimulus with stepped edges
* ==============================================================================
* Each 5 ns edge is drawn as ten 0.5 ns segments, so every corner is a
* breakpoint and ngspice crosses the edge in steps of at most 0.5 ns. A longer
* step that spans the clock tree's switching is rejected, and ngspice then
* restarts the PSP devices from the rejected solution, from which the
* flip-flops' Newton iteration can run past 1 MV, where PSP returns NaN.
vclk CLKS 0 pwl(0 0 2.5e-6 0
+ 2.5005e-6 {0.1*vdd} 2.501e-6 {0.2*vdd} 2.5015e-6 {0.3*vdd} 2.502e-6 {0.4*vdd} 2.5025e-6 {0.5*vdd} 2.503e-6 {0.6*vdd} 2.5035e-6 {0.7*vdd} 2.504e-6 {0.8*vdd} 2.5045e-6 {0.9*vdd} 2.505e-6 {1.0*vdd}
+ 7.5e-6 {vdd}
+ 7.5005e-6 {0.9*vdd} 7.501e-6 {0.8*vdd} 7.5015e-6 {0.7*vdd} 7.502e-6 {0.6*vdd} 7.5025e-6 {0.5*vdd} 7.503e-6 {0.4*vdd} 7.5035e-6 {0.3*vdd} 7.504e-6 {0.2*vdd} 7.5045e-6 {0.1*vdd} 7.505e-6 {0.0*vdd}
+ 12.5e-6 0) r=2.5e-6
rclk CLKS CLK 1k
