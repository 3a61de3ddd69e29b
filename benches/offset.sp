khobridge offset referred to the bridge input: awake, hold, read held
.include $ROOT/benches/awake_static.inc
* The run starts from the awake operating point, which is the settled tracking state, so the hold edge
* comes 2 us in and held is read 2 us after it.
Vtrack track_drive 0 pwl(0 {vddd} 2u {vddd} 2.005u 0)
Vtrack2 track2_drive 0 0

.control
set num_threads=1
save v(held) v(bridge) v(xdut.bias_good)
tran 20n 4.5u
meas tran bias_good_v find v(xdut.bias_good) at=1.5u
meas tran held_v find v(held) at=4u
meas tran bridge_v find v(bridge) at=4u
if bias_good_v < 1
  echo "offset: the bias generator is not running"
  quit 1
end
let offset_mv = (held_v - bridge_v)/(-10)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
