.subckt demo_unit a b vss
XM1 a b vss vss sg13_hv_nmos w=10u l=1u ng=2      ; two fingers
XC1 a vss cap_cmim w=10u l=10u
XCW1 a vss cparasitic c=5f
.ends demo_unit

.subckt demo_cell a b vss
Xu1 a b vss demo_unit
Xu2 a b vss
+ demo_unit
XR1 a b rppd w=2u l=20u
.ends demo_cell
