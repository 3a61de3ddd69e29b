khobridge filter loop gain, broken between out and fb, in track and pre-charge, test mux off and on
.include $ROOT/benches/loop_core.inc

.control
set num_threads=1
op
let vddd_op = v(vddd)
set high = "$&vddd_op"
set names = ( track_bus_off track_bus_on precharge_bus_off precharge_bus_on )

* CASES: TRACK OR PRE-CHARGE, TEST BUS OFF OR ON
* A failed measure keeps an old value, so each case starts its crossing and phase from a marker and stops
* the run if the unity crossing was not found.
foreach case 1 2 3 4
  let bus = 1 - $case % 2
  let precharge = floor(($case - 1)/2)
  alter vcf_vcm dc = $high*precharge
  alter vcf_sum dc = $high*(1 - precharge)
  alter vatb_out dc = $high*bus
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 10 1g
  let tv = -v(out)/v(fb)
  set first = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 10 1g
  let ti = (1 + i(vprobe))/(-i(vprobe))
  let t = ({$first}.tv*ti - 1)/({$first}.tv + ti + 2)
  let t_db = db(t)
  let t_deg = 180/pi*cph(t)
  alter iprobe acmag = 0
  wrdata loop_$names[$case].txt t_db t_deg
  let crossing = -1
  let phase = 1e9
  meas ac crossing when t_db=0 fall=1
  meas ac phase find t_deg at=crossing
  if (crossing < 0) | (phase > 1e8)
    echo "loop $names[$case]: no unity loop gain crossing found"
    quit 1
  end
  let pm_deg = 180 + phase
  let fc_khz = crossing/1e3
  echo "loop $names[$case]: unity loop gain at $&fc_khz kHz"
  echo "pm_deg = $&pm_deg"
end
.endc
.end
