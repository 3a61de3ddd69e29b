khobridge logic switch: sequencer rail droop at awake clock edges, header and decoupling alone
* The sequencer is a current load that takes 0.56 pC from vddd_seq at each edge, the charge of an edge
* of the kit's cells at 1.32 V (fast_hot), here at every corner. The cells' own capacitance on the rail
* is left out, which only deepens the droop.

Vddd vddd 0 {vddd}
Vswitch switch_source 0 pwl(0 {vddd} 1u {vddd} 1.005u 0)
Rswitch switch_source switch_on_b 1k
Xdut vddd vddd_seq switch_on_b 0 khobridge_logic_switch

* CLOCK EDGES FROM 3 US, 0.28 MA FOR 2 NS
Iedge vddd_seq 0 pulse(0 0.28m 3u 0.5n 0.5n 1.5n 1u)

.control
set num_threads=1
save v(vddd) v(vddd_seq)
tran 0.1n 8u 0 2n

* LOWEST RAIL OVER FIVE EDGES
* The load is a current source, so a rail without its decoupling is pulled below ground, and only the
* marker value means that the measure found nothing.
let low = -1e9
meas tran low min v(vddd_seq) from=2.9u to=8u
if low < -1e8
  echo "switch_rail: no rail value"
  quit 1
end
let switch_rail_min_ratio = low / v(vddd)[0]
echo "switch_rail_min_ratio = $&switch_rail_min_ratio"
.endc
.end
