khobridge held output noise, .noise while tracking (kT/C of the hold capacitor is added by khobridge.noise)
.include $ROOT/benches/awake_static.inc
Vtrack track_drive 0 {vddd}

.control
set num_threads=1
op
if v(xdut.bias_good) < v(vdda)/2
  echo "noise: the bias generator is not running after the operating point"
  quit 1
end

* HOLD CAPACITANCE AT THIS CORNER, FOR KT/C
let chold_pf = @c.xdut.xhold.xch.c1[capacitance]*1e12
echo "chold_pf = $&chold_pf"
echo "$&chold_pf" > chold_pf.txt

noise v(held) vbridge dec 20 1 1e6
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
