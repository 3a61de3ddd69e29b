khobridge gain at 1 kHz from the bridge open-circuit voltage to held, tracking, single-ended and in both chopper phases
.include $ROOT/benches/awake_static.inc
Vtrack track_drive 0 {vddd}
Vtrack2 track2_drive 0 0

.control
set num_threads=1

* SINGLE-ENDED
op
let vddd_op = v(vddd)
let vdda_op = v(vdda)
set high = "$&vddd_op"
let common = vdda_op/2 + 0.03
set bridge_cm = "$&common"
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

* DIFFERENTIAL, PHASE A THEN PHASE B
* The bridge's common mode sits 30 mV above vcm and vd = vin - vin_n is driven antisymmetrically, so the
* difference held2 - held reads (1 + G_A + G_B) vd.
alter vbridge dc = $bridge_cm
alter vbridge_n dc = $bridge_cm
alter vbridge acmag = 0.5
alter vbridge_n acmag = 0.5
alter vbridge_n acphase = 180
alter vchop dc = $high
alter vtrack2 dc = $high
* Each ac analysis finds its own operating point, so no separate op is run in the phases: the bias
* generator was checked at the single-ended one above, and a phase without bias would read a gain far
* outside the row.
foreach phase 0 1
  alter vswap dc = $high*$phase
  ac lin 1 1k 1k
  if $phase = 0
    let phase_gain = v(held)/(v(bridge) - v(bridge_n))
  else
    let phase_gain = v(held2)/(v(bridge) - v(bridge_n))
  end
  let phase_mag = mag(phase_gain)
  let phase_re = real(phase_gain)
  if phase_re < 0
    let phase_mag = -phase_mag
  end
  * each ac run opens a plot of its own, so the phase gains are kept as variables
  if $phase = 0
    set gain_a = "$&phase_mag"
  else
    set gain_b = "$&phase_mag"
  end
end
let diff_gain_1k = $gain_b - $gain_a
echo "gain: phase A $gain_a, phase B $gain_b"
echo "diff_gain_1k = $&diff_gain_1k"
.endc
.end
