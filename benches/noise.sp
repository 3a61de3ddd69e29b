khobridge held output noise, .noise while tracking (kT/C of the hold capacitor is added by khobridge.noise)
.include $ROOT/benches/awake_static.inc
Vtrack track_drive 0 {vddd}

* HOLD CAPACITANCE
* A spare sample-and-hold in hold gives the capacitance on held for kT/C, because the drawn hold
* capacitor is split into pieces whose names the extraction renumbers.
Vcap_out cap_out 0 {vdd/2}
Rcap cap_held cap_out 1g
Icap 0 cap_held dc 0 ac 1
Xcap cap_out cap_held 0 vdda vdda 0 khobridge_sample_hold

.control
set num_threads=1
op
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

noise v(held) vbridge dec 20 1 1e6
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
