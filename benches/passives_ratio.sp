khobridge_passives gain ratio Rf/(Ra+Rb+1k) at the filter's operating voltages

* FILTER VOLTAGES
* The summing node sits at vcm, with vin 100 mV above it and fb 1 V below, as in the filter at a gain of -10.
Vsum sum 0 {vdd/2}
Vin vin 0 {vdd/2+0.1}
Vfb fb 0 {vdd/2-1}
Vcfa cfa 0 {vdd/2}
Vcinj cinj 0 {vdd/2}

Xdut vin mid sum fb cfa cinj 0 khobridge_passives

.control
set num_threads=1
op
let r_in = (v(vin)-v(sum))/(-i(vin))
let r_f = (v(sum)-v(fb))/i(vfb)
let ratio = r_f/(r_in+1k)
let r_in_kohm = r_in/1k
let r_f_kohm = r_f/1k
echo "r_in_kohm = $&r_in_kohm"
echo "r_f_kohm = $&r_f_kohm"
echo "ratio = $&ratio"
.endc
.end
