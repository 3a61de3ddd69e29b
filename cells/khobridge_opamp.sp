.subckt khobridge_opamp inp inn out ibias pwr pwr_b vdda vss

* BIAS MIRROR
XM8 ibias ibias vdda vdda sg13_hv_pmos w=27u l=2u ng=3          ; gm/ID 8 at 10 uA, L 2u, tables pmos_l2
XM5 tail ibias vdda vdda sg13_hv_pmos w=243u l=2u ng=27         ; 9 units of XM8, tail 90 uA
XM7 out ibias vdda vdda sg13_hv_pmos w=540u l=2u ng=60          ; 20 units of XM8, 200 uA

* INPUT PAIR
* The pair sits in its own well tied to the tail, which keeps the body effect out of the
* headroom at vcm = 1.5 V and -40 C.
XM1 mirror inn tail tail sg13_hv_pmos w=1560u l=2u ng=60        ; gm/ID 18.5 at 45 uA, L 2u, tables pmos_l2, WL 3120 um2
XM2 first inp tail tail sg13_hv_pmos w=1560u l=2u ng=60         ; matched to XM1

* MIRROR LOAD
XM3 mirror mirror vss vss sg13_hv_nmos w=48u l=8u ng=4           ; gm/ID 5 at 45 uA, L 8u, tables nmos_l8, gmN/gmP 0.27
XM4 first mirror vss vss sg13_hv_nmos w=48u l=8u ng=4            ; matched to XM3

* SECOND STAGE
XM6 out first vss vss sg13_hv_nmos w=100u l=1u ng=10             ; gm/ID 9 at 200 uA, L 1u, tables nmos_l1, gm 1.8 mS

* COMPENSATION
* Cc is four equal plates so that the layout can tile it. Their bottom plates face the output,
* the low-impedance side. Rz puts the zero below p2, and with Cc sets the pre-charge loop (noise gain 11,
* pair capacitance against Rf parallel Rin), whose margin was 56 degrees at sf, 3.6 V, -40 C with low
* passives before; 1.1 kohm and 47.6 pF left it there.
XRZ first comp vss rppd w=2u l=14u                               ; 1.9 kohm, LHP zero near 1.5 MHz
XCC1 comp out cap_cmim w=105u l=105u                              ; 4 x 16.5 pF, GBW 2.2 MHz at gm 830 uS
XCC2 comp out cap_cmim w=105u l=105u
XCC3 comp out cap_cmim w=105u l=105u
XCC4 comp out cap_cmim w=105u l=105u

* POWER DOWN
XMPU ibias pwr vdda vdda sg13_hv_pmos w=2u l=0.4u                ; bias line to vdda, tail and XM7 off
XMPD1 first pwr_b vss vss sg13_hv_nmos w=2u l=0.45u              ; XM6 gate to vss, output floats
XMPD2 mirror pwr_b vss vss sg13_hv_nmos w=2u l=0.45u

.ends khobridge_opamp
