khobridge differential mode loop gains: the filter loop in both chopper phases, and the park plate buffer's own loop
.include $ROOT/benches/loop_core.inc

.control
set num_threads=1
op
let vddd_op = v(vddd)
let vdda_op = v(vdda)
set high = "$&vddd_op"
let common = vdda_op/2 + 0.03
set bridge_cm = "$&common"
alter vbridge dc = $bridge_cm
alter vbridge_n dc = $bridge_cm
alter vchop dc = $high
alter vtrack2 dc = $high

* CASES
* The filter loop tracking in phase A, pre-charging in phase A and B and with the test bus on, and the
* buffer's own loop into the parked plate and into its own node alone.
set names = ( track_a precharge_a precharge_b precharge_a_bus_on buffer_parked buffer_alone )
set parked = ( 0 1 1 1 1 0 )
set swapped = ( 0 0 1 0 0 0 )
set bus = ( 0 0 0 1 0 0 )
set buffer = ( 0 0 0 0 1 1 )
foreach case 1 2 3 4 5 6
  alter vcf_vcm dc = $high*$parked[$case]
  alter vcf_sum dc = $high*(1 - $parked[$case])
  alter vswap dc = $high*$swapped[$case]
  alter vtrack dc = $high*(1 - $swapped[$case])
  alter vatb_out dc = $high*$bus[$case]
  if $buffer[$case] = 1
    set probe_v = vbuffer_probe
    set probe_i = ibuffer_probe
    set node_out = park
    set node_fb = buffer_fb
  else
    set probe_v = vprobe
    set probe_i = iprobe
    set node_out = out
    set node_fb = fb
  end
  alter $probe_v acmag = 1
  alter $probe_i acmag = 0
  ac dec 40 10 1g
  let tv = -v($node_out)/v($node_fb)
  set first = $curplot
  alter $probe_v acmag = 0
  alter $probe_i acmag = 1
  ac dec 40 10 1g
  let ti = (1 + i($probe_v))/(-i($probe_v))
  let t = ({$first}.tv*ti - 1)/({$first}.tv + ti + 2)
  let t_db = db(t)
  let t_deg = 180/pi*cph(t)
  alter $probe_i acmag = 0
  wrdata loop_$names[$case].txt t_db t_deg
  let crossing = -1
  let phase = 1e9
  meas ac crossing when t_db=0 fall=1
  meas ac phase find t_deg at=crossing
  if (crossing < 0) | (phase > 1e8)
    echo "loop_diff $names[$case]: no unity loop gain crossing found"
    quit 1
  end
  let pm_diff_deg = 180 + phase
  let fc_khz = crossing/1e3
  echo "loop_diff $names[$case]: unity loop gain at $&fc_khz kHz"
  echo "pm_diff_deg = $&pm_diff_deg"
end
.endc
.end
