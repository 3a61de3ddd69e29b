khobridge gain at 1 kHz from the bridge open-circuit voltage to held, tracking
.include $ROOT/benches/awake_static.inc
Vtrack track_drive 0 {vddd}

.control
set num_threads=1
op
if v(xdut.bias_good) < v(vdda)/2
  echo "gain: the bias generator is not running after the operating point"
  quit 1
end
ac lin 1 1k 1k
let gain = v(held)/v(bridge)
let gain_mag = mag(gain)
let gain_re = real(gain)
* a one-point sweep gives scalars, which cannot be indexed
if gain_re < 0
  let gain_1k = -gain_mag
else
  let gain_1k = gain_mag
end
echo "gain_1k = $&gain_1k"
.endc
.end
