* The cells of bench amp
* demo_amp, extracted by Magic
.subckt demo_amp inp inn out vdda vss
.ends demo_amp
* demo_bias
.subckt demo_bias ibias vdda vss
.ends demo_bias
