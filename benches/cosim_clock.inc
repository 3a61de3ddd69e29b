* Clock from the chip for the benches whose logic runs in d_cosim, where the cosim's vddd/2 threshold is
* the clock's only load. It rises from 0.5 us over 5 ns and falls linearly over the rest of each 1 us
* period, so it crosses vddd/2 at the same instants as a 5 ns trapezoid, and only the rising edge clocks the
* logic. ngspice sets a breakpoint only at the start of each repeated period, so the rise may be crossed
* in one time step (6.4 ns in a probe deck) and the fall is seen up to one step late. With the trapezoid's
* four corners a period, a scratch run of the chain deck at tt on the extracted leaves took 566 s in place
* of 417 s (20157 against 16122 steps) and printed the same wake-up and gain.
Vclk clk_source 0 pwl(0 0 0.5u 0 0.505u {vddd} 1.5u 0) r=0.5u
Rclk clk_source clk 1k
