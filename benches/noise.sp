khobridge held output noise, .noise while tracking, single-ended and in both chopper phases (kT/C is added by khobridge.noise)
.include $ROOT/benches/awake_static.inc
Vtrack track_drive 0 {vddd}
Vtrack2 track2_drive 0 0

* HOLD CAPACITANCE
* A spare sample-and-hold in hold gives the capacitance on held for kT/C, because the drawn hold
* capacitor is split into pieces whose names the extraction renumbers.
Vcap_out cap_out 0 {vdd/2}
Rcap cap_held cap_out 1g
Icap 0 cap_held dc 0 ac 1
Xcap cap_out cap_held 0 vdda 0 vdda 0 khobridge_sample_hold

.control
set num_threads=1
op
let vddd_op = v(vddd)
let vdda_op = v(vdda)
set high = "$&vddd_op"
let common = vdda_op/2 + 0.03
set bridge_cm = "$&common"
if v(xdut.bias_good) < v(vdda)/2
  echo "noise: the bias generator is not running after the operating point"
  quit 1
end

* HOLD CAPACITANCE AT THIS CORNER, FOR KT/C
ac lin 1 1meg 1meg
let chold_pf = imag(1/v(cap_held))/(2*pi*1meg)*1e12
if chold_pf < 1
  echo "noise: no hold capacitance measured"
  quit 1
end
echo "chold_pf = $&chold_pf"
echo "$&chold_pf" > chold_pf.txt

* SINGLE-ENDED
noise v(held) vbridge dec 20 1 1e6
setplot noise1
wrdata noise.txt onoise_spectrum

* DIFFERENTIAL, PHASE A ON HELD, PHASE B ON HELD2
* Each phase is a .noise run of its own with the bridge's common mode 30 mV above vcm. The two held
* samples are taken apart in time, so their noise adds in power in the difference; the flicker noise that
* chopping cancels is counted too, so the figure is an upper bound. Each noise analysis finds its own
* operating point, and the bias generator was checked at the single-ended one.
alter vbridge dc = $bridge_cm
alter vbridge_n dc = $bridge_cm
alter vchop dc = $high
alter vtrack2 dc = $high
alter vswap dc = 0
noise v(held) vbridge dec 20 1 1e6
setplot noise3
wrdata noise_a.txt onoise_spectrum
alter vswap dc = $high
noise v(held2) vbridge dec 20 1 1e6
setplot noise5
wrdata noise_b.txt onoise_spectrum
.endc
.end
