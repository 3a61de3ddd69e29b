.subckt khobridge_chopper vin vin_n vcm drive ref swap swap_b chop chop_b in_short in_short_b vdda vss

* INPUT INVERTERS
* Every phase is decoded from the true controls alone, so a skew between a shifter's true and complement
* outputs cannot overlap two paths. swap_b, chop_b and in_short_b are not used.
XPI1 straight swap vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XNI1 straight swap vss vss sg13_hv_nmos w=1u l=0.45u
XPI2 input_open in_short vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XNI2 input_open in_short vss vss sg13_hv_nmos w=1u l=0.45u

* BRIDGE DECODE
XPA1 bridge_b chop vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XPA2 bridge_b input_open vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XNA1 bridge_b chop nand_mid vss sg13_hv_nmos w=2u l=0.45u
XNA2 nand_mid input_open vss vss sg13_hv_nmos w=2u l=0.45u
XPI3 bridge bridge_b vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XNI3 bridge bridge_b vss vss sg13_hv_nmos w=1u l=0.45u

* TURN-ON DELAYS
* Each NOR takes its own select twice, once directly and once through two slow inverters, so a path
* opens as soon as its select leaves and closes only after the chain has followed. The chains run
* forward from the controls with no loop through the switch gates, because the cross-coupled form
* stopped the whole circuit's operating point.
XPL1 direct_wait_b swap vdda vdda sg13_hv_pmos w=2.5u l=4u      ; L 4u, 2.9 ns of gap at slow_cold where 2u gave 0.2 ns
XNL1 direct_wait_b swap vss vss sg13_hv_nmos w=1u l=4u
XPL2 direct_wait direct_wait_b vdda vdda sg13_hv_pmos w=2.5u l=4u
XNL2 direct_wait direct_wait_b vss vss sg13_hv_nmos w=1u l=4u
XPL3 crossed_wait_b straight vdda vdda sg13_hv_pmos w=2.5u l=4u
XNL3 crossed_wait_b straight vss vss sg13_hv_nmos w=1u l=4u
XPL4 crossed_wait crossed_wait_b vdda vdda sg13_hv_pmos w=2.5u l=4u
XNL4 crossed_wait crossed_wait_b vss vss sg13_hv_nmos w=1u l=4u
XPL5 bridge_wait_b bridge_b vdda vdda sg13_hv_pmos w=2.5u l=4u
XNL5 bridge_wait_b bridge_b vss vss sg13_hv_nmos w=1u l=4u
XPL6 bridge_wait bridge_wait_b vdda vdda sg13_hv_pmos w=2.5u l=4u
XNL6 bridge_wait bridge_wait_b vss vss sg13_hv_nmos w=1u l=4u
XPL7 common_wait_b bridge vdda vdda sg13_hv_pmos w=2.5u l=4u
XNL7 common_wait_b bridge vss vss sg13_hv_nmos w=1u l=4u
XPL8 common_wait common_wait_b vdda vdda sg13_hv_pmos w=2.5u l=4u
XNL8 common_wait common_wait_b vss vss sg13_hv_nmos w=1u l=4u

* NON-OVERLAP, DRIVE PAIR
XPO1 direct_or swap vdda vdda sg13_hv_pmos w=5u l=0.4u
XPO2 direct_en direct_wait direct_or vdda sg13_hv_pmos w=5u l=0.4u
XNO1 direct_en swap vss vss sg13_hv_nmos w=1u l=0.45u
XNO2 direct_en direct_wait vss vss sg13_hv_nmos w=1u l=0.45u
XPO3 crossed_or straight vdda vdda sg13_hv_pmos w=5u l=0.4u
XPO4 crossed_en crossed_wait crossed_or vdda sg13_hv_pmos w=5u l=0.4u
XNO3 crossed_en straight vss vss sg13_hv_nmos w=1u l=0.45u
XNO4 crossed_en crossed_wait vss vss sg13_hv_nmos w=1u l=0.45u

* NON-OVERLAP, REF PAIR
XPO5 bridge_or bridge_b vdda vdda sg13_hv_pmos w=5u l=0.4u
XPO6 bridge_en bridge_wait bridge_or vdda sg13_hv_pmos w=5u l=0.4u
XNO5 bridge_en bridge_b vss vss sg13_hv_nmos w=1u l=0.45u
XNO6 bridge_en bridge_wait vss vss sg13_hv_nmos w=1u l=0.45u
XPO7 common_or bridge vdda vdda sg13_hv_pmos w=5u l=0.4u
XPO8 common_en common_wait common_or vdda sg13_hv_pmos w=5u l=0.4u
XNO7 common_en bridge vss vss sg13_hv_nmos w=1u l=0.45u
XNO8 common_en common_wait vss vss sg13_hv_nmos w=1u l=0.45u

* GATE DRIVERS
XPD1 direct_p direct_en vdda vdda sg13_hv_pmos w=5u l=0.4u      ; 2u and 5u stage, 2.3 ns into 1 pF at slow_cold, tables drivers
XND1 direct_p direct_en vss vss sg13_hv_nmos w=2u l=0.45u
XPD2 direct_n direct_p vdda vdda sg13_hv_pmos w=5u l=0.4u
XND2 direct_n direct_p vss vss sg13_hv_nmos w=2u l=0.45u
XPD3 crossed_p crossed_en vdda vdda sg13_hv_pmos w=5u l=0.4u
XND3 crossed_p crossed_en vss vss sg13_hv_nmos w=2u l=0.45u
XPD4 crossed_n crossed_p vdda vdda sg13_hv_pmos w=5u l=0.4u
XND4 crossed_n crossed_p vss vss sg13_hv_nmos w=2u l=0.45u
XPD5 bridge_p bridge_en vdda vdda sg13_hv_pmos w=2.5u l=0.4u    ; 0.1 pF of switch gates
XND5 bridge_p bridge_en vss vss sg13_hv_nmos w=1u l=0.45u
XPD6 bridge_n bridge_p vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XND6 bridge_n bridge_p vss vss sg13_hv_nmos w=1u l=0.45u
XPD7 common_p common_en vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XND7 common_p common_en vss vss sg13_hv_nmos w=1u l=0.45u
XPD8 common_n common_p vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XND8 common_n common_p vss vss sg13_hv_nmos w=1u l=0.45u

* DRIVE SWITCHES
* Their PMOS share a well on drive, which stays within the bridge's differential voltage of both inputs.
XNDV vin direct_n drive vss sg13_hv_nmos w=200u l=0.45u ng=10     ; 12.6 ohm at slow_cold, leaves 7 ohm for wiring
XPDV vin direct_p drive drive sg13_hv_pmos w=500u l=0.4u ng=20    ; 2.5 times the NMOS for hole mobility
XNDN vin_n crossed_n drive vss sg13_hv_nmos w=200u l=0.45u ng=10
XPDN vin_n crossed_p drive drive sg13_hv_pmos w=500u l=0.4u ng=20

* REF SWITCHES
* The bridge output that is not driving Ra reaches ref through tap, which reuses the drive pair's gates,
* so the two bridge outputs inherit its break before make. Every PMOS here sits in one well on ref.
XNTN vin_n direct_n tap vss sg13_hv_nmos w=30u l=0.45u ng=2       ; 84 ohm at slow_cold, half the ref path
XPTN vin_n direct_p tap ref sg13_hv_pmos w=75u l=0.4u ng=3
XNTV vin crossed_n tap vss sg13_hv_nmos w=30u l=0.45u ng=2
XPTV vin crossed_p tap ref sg13_hv_pmos w=75u l=0.4u ng=3
XNRB tap bridge_n ref vss sg13_hv_nmos w=30u l=0.45u ng=2
XPRB tap bridge_p ref ref sg13_hv_pmos w=75u l=0.4u ng=3
XNRC vcm common_n ref vss sg13_hv_nmos w=16u l=0.45u ng=2        ; 151 ohm at slow_cold
XPRC vcm common_p ref ref sg13_hv_pmos w=40u l=0.4u ng=2

.ends khobridge_chopper
