khobridge chopped offset referred to the bridge: both phases at vd = 0, the difference of the two held samples over 21
.include $ROOT/benches/chop_phases.inc

* BRIDGE AT VD = 0, COMMON MODE 30 MV ABOVE VCM
Vbridge bridge 0 {vdd/2+0.03}
Rbridge bridge vin 1k
Rbridge_n bridge vin_n 1k

.control
set num_threads=1
save v(held) v(held2) v(xdut.bias_good)
tran 20n 27u
meas tran bias_good_v find v(xdut.bias_good) at=1u
meas tran held_v find v(held) at=10.9u
meas tran held2_v find v(held2) at=26.9u
if bias_good_v < 1
  echo "offset_chop: the bias generator is not running"
  quit 1
end
let chop_offset_uv = (held2_v - held_v)/21*1e6
echo "chop_offset_uv = $&chop_offset_uv"
.endc
.end
