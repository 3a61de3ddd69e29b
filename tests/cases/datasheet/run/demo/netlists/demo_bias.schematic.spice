.subckt demo_bias ibias vdda vss
.ends demo_bias
