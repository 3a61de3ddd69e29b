chopper drive and ref on-resistance, supply current and break before make

* SUPPLIES
Vdd vdda 0 {vdd}
Vss vss 0 0
Von on 0 {vdd}
Voff off 0 0

* RON
* Every input sits on the swept signal and both outputs 10 mV above it. The controls are set for each
* phase below.
Vsig sig 0 1.5
Vdrive drive_r sig 10m
Vref ref_r sig 10m
Vswap_r swap_r 0 0
Vchop_r chop_r 0 {vdd}
Vshort_r short_r 0 0
Xron sig sig sig drive_r ref_r swap_r off chop_r off short_r off vdda vss khobridge_chopper

* SWITCHING
* The bridge outputs sit 90 mV apart behind their 1 kohm, drive feeds Ra into the summing node and ref
* the op-amp's input pair. The controls come from shifter-like sources with 5 ns edges behind 1 kohm.
Vbridge_p bridge_p 0 {vdd/2 + 0.045}
Vbridge_n bridge_n 0 {vdd/2 - 0.045}
Rbridge_p bridge_p vin 1k
Rbridge_n bridge_n vin_n 1k
Vcm cm_source 0 {vdd/2}
Rcm cm_source vcm 100
XRa drive sum vss rppd w=2u l=150u b=0
Vsum sum 0 {vdd/2}
XCref ref vss cparasitic c=7p
Vswap swap_source 0 pwl(0 0 1u 0 1.005u {vdd} 1.5u {vdd} 1.505u 0 3u 0 3.005u {vdd} 3.5u {vdd} 3.505u 0)
Vchop chop_source 0 pwl(0 0 0.5u 0 0.505u {vdd} 4u {vdd} 4.005u 0)
Vshort short_source 0 pwl(0 0 2u 0 2.005u {vdd} 2.5u {vdd} 2.505u 0)
Rswap swap_source swap 1k
Rchop chop_source chop 1k
Rshort short_source in_short 1k
Xdut vin vin_n vcm drive ref swap off chop off in_short off vdda vss khobridge_chopper

.options method=gear reltol=1e-4

.control
set num_threads=1

* DRIVE AND REF RON OVER THE SIGNAL
* Phases: direct, crossed, single-ended (ref on vcm) and short (ref on vcm with chop high).
op
let vdd_op = v(vdda)
set high = "$&vdd_op"
set phases = ( direct crossed single short )
set swaps = ( 0 1 0 0 )
set chops = ( 1 1 0 1 )
set shorts = ( 0 0 0 1 )
set drive_worst = 0
set ref_worst = 0
foreach phase 1 2 3 4
  alter vswap_r dc = $high*$swaps[$phase]
  alter vchop_r dc = $high*$chops[$phase]
  alter vshort_r dc = $high*$shorts[$phase]
  dc vsig 1.2 2.1 0.005
  let half = v(vdda)[0] / 2
  let low = half - 0.15
  let high_signal = half + 0.15
  let ron_drive = 10m / abs(i(vdrive))
  let ron_ref = 10m / abs(i(vref))
  let drive_max = -1
  let ref_max = -1
  meas dc drive_max max ron_drive from=$&low to=$&high_signal
  meas dc ref_max max ron_ref from=$&low to=$&high_signal
  if (drive_max < 0) | (ref_max < 0)
    echo "chopper_ron: no on-resistance in the $phases[$phase] phase"
    quit 1
  end
  echo "chopper_ron: $phases[$phase] phase, drive $&drive_max ohm, ref $&ref_max ohm"
  if ($chops[$phase] = 1) & ($shorts[$phase] = 0) & (drive_max > $drive_worst)
    set drive_worst = "$&drive_max"
  end
  if ref_max > $ref_worst
    set ref_worst = "$&ref_max"
  end
end
echo chop_drive_ron_ohm = $drive_worst
echo chop_ref_ron_ohm = $ref_worst

* BREAK BEFORE MAKE
* A path counts as open once its NMOS gate, the last of its gates to fall, is below vcm, and the next
* path as closed once its PMOS gate, the first to fall, is below vcm. Both crossings lie about a device
* threshold on the pessimistic side, so the real gap is longer than the one printed.
save v(xdut.direct_n) v(xdut.crossed_n) v(xdut.bridge_n) v(xdut.common_n)
+ v(xdut.direct_p) v(xdut.crossed_p) v(xdut.bridge_p) v(xdut.common_p) i(vdd) v(vdda)
* The gate edges set their own short steps: a 1 ns bound on the step gave the same gap at tt (12.14 ns),
* and the whole run there took 168 s in place of 116 s on an idle machine.
tran 10n 4.5u
let level = v(vdda)[0] / 2
set opening = ( direct crossed direct crossed common bridge common bridge )
set closing = ( crossed direct crossed direct bridge common bridge common )
set edges = ( 1u 1.5u 3u 3.5u 0.5u 2u 2.5u 4u )
let gap = 1
foreach edge 1 2 3 4 5 6 7 8
  let opened = -1
  let closed = -1
  meas tran opened when v(xdut.$opening[$edge]_n)=level fall=1 from=$edges[$edge]
  meas tran closed when v(xdut.$closing[$edge]_p)=level fall=1 from=$edges[$edge]
  if (opened < 0) | (closed < 0)
    echo "chopper_ron: $opening[$edge] to $closing[$edge] at $edges[$edge] did not switch"
    quit 1
  end
  if closed - opened < gap
    let gap = closed - opened
  end
end
let chop_bbm_gap_ns = gap * 1e9
echo chop_bbm_gap_ns = $&chop_bbm_gap_ns

* SUPPLY CURRENT
* Averaged over the quiet stretches between edges, with the switches' gate charge left out.
meas tran quiet_swapped avg i(vdd) from=1.3u to=1.5u
meas tran quiet_short avg i(vdd) from=2.3u to=2.5u
meas tran quiet_sleep avg i(vdd) from=4.3u to=4.5u
let chop_static_na = 1e9 * abs(quiet_swapped)
foreach other quiet_short quiet_sleep
  if 1e9 * abs($other) > chop_static_na
    let chop_static_na = 1e9 * abs($other)
  end
end
echo chop_static_na = $&chop_static_na
.endc
.end
