test mux on-resistance, capacitance on out and leakage into held

* SUPPLIES
Vdd vdda 0 {vdd}
Vss vss 0 0
Von on 0 {vdd}
Voff off 0 0

* RON, OUT PATH AND HELD PATH
* isolate stays low in every instance, as in the single-ended mode.
Vsig sig 0 1.5
Vao atb_o sig 10m
Xo sig sig atb_o on off off on off vdda vss khobridge_test_mux
Vah atb_h sig 10m
Xh sig sig atb_h off on on off off vdda vss khobridge_test_mux

* LEAKAGE INTO HELD WITH BOTH PATHS OFF, BUS AT EITHER RAIL
Vlh0 held_l0 sig 0
Vlh1 held_l1 sig 0
Xl0 sig held_l0 vss off on off on off vdda vss khobridge_test_mux
Xl1 sig held_l1 vdda off on off on off vdda vss khobridge_test_mux

* CAPACITANCE ON OUT WITH BOTH PATHS OFF
Vhc held_c 0 {vdd/2}
Rcb out_c held_c 1g
Ic 0 out_c dc 0 ac 1
Xc out_c held_c held_c off on off on off vdda vss khobridge_test_mux

* NOISE OF BOTH PATHS INTO THE BUS, AGAINST A 1 KOHM REFERENCE
Vno src_n 0 {vdd/2} ac 1
Xno src_n src_n atb_no on off off on off vdda vss khobridge_test_mux
Xnh src_n src_n atb_nh off on on off off vdda vss khobridge_test_mux
XCno atb_no vss cparasitic c=25p
XCnh atb_nh vss cparasitic c=25p
Rref ref src_n 1k
XCref ref vss cparasitic c=25p

.control
set num_threads=1

* NOISE
noise v(ref) vno dec 1 1k 10k
noise v(atb_no) vno dec 1 1k 10k
noise v(atb_nh) vno dec 1 1k 10k
let mux_noise_out_ohm = 1k * noise3.onoise_spectrum[0]^2 / noise1.onoise_spectrum[0]^2
let mux_noise_held_ohm = 1k * noise5.onoise_spectrum[0]^2 / noise1.onoise_spectrum[0]^2
echo mux_noise_out_ohm = $&mux_noise_out_ohm
echo mux_noise_held_ohm = $&mux_noise_held_ohm

* Noise runs first, since a save list leaves .noise with no output.
save v(vdda) i(vao) i(vah) i(vlh0) i(vlh1) v(out_c)

* RON AND LEAKAGE OVER THE SIGNAL RANGE
dc vsig 0.3 3.3 0.01
let low = 0.4
let high = v(vdda)[0] - 0.4
let ron_out = 10m / abs(i(vao))
let ron_held = 10m / abs(i(vah))
let leak_low_bus = abs(i(vlh0))
let leak_high_bus = abs(i(vlh1))
meas dc mux_ron_out_ohm max ron_out from=$&low to=$&high
meas dc mux_ron_held_ohm max ron_held from=$&low to=$&high
meas dc leak_bus_low max leak_low_bus from=$&low to=$&high
meas dc leak_bus_high max leak_high_bus from=$&low to=$&high
let mux_ron_max_ohm = mux_ron_out_ohm
if mux_ron_held_ohm > mux_ron_max_ohm
  let mux_ron_max_ohm = mux_ron_held_ohm
end
let mux_leak_held_pa = 1e12 * leak_bus_low
if leak_bus_high > leak_bus_low
  let mux_leak_held_pa = 1e12 * leak_bus_high
end
echo mux_ron_max_ohm = $&mux_ron_max_ohm
echo mux_leak_held_pa = $&mux_leak_held_pa

* CAPACITANCE
ac lin 3 1meg 2meg
meas ac out_ohm find vm(out_c) at=1meg
let mux_cout_ff = 1e15 / (2 * pi * 1meg * out_ohm)
echo mux_cout_ff = $&mux_cout_ff
.endc
.end
