* demo_amp, extracted by Magic
.subckt demo_amp inp inn out vdda vss
.ends demo_amp
