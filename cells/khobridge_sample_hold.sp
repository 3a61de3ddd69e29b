.subckt khobridge_sample_hold out held track track_b vdda vss

* GATE DRIVERS
* Both gate phases come from track alone, so a skew between the shifter's true and complement outputs
* cannot open the NMOS and PMOS at different times. track_b is not used.
XPD1 phase_b track vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XND1 phase_b track vss vss sg13_hv_nmos w=1u l=0.45u
XPD2 phase phase_b vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XND2 phase phase_b vss vss sg13_hv_nmos w=1u l=0.45u
XPD3 gate_n phase_b vdda vdda sg13_hv_pmos w=5u l=0.4u       ; 2u and 5u stage, 0.28 ns into 0.1 pF, tables drivers
XND3 gate_n phase_b vss vss sg13_hv_nmos w=2u l=0.45u
XPD4 gate_p phase vdda vdda sg13_hv_pmos w=5u l=0.4u
XND4 gate_p phase vss vss sg13_hv_nmos w=2u l=0.45u

* SWITCH
* The PMOS well sits on out, which stays within the pedestal of held while holding, so the held-side junctions
* carry no bias. With the well on vdda their gate-edge leakage drooped held by 24 uV/us at fast_hot.
* Hazard: if out falls more than a diode drop below held during hold, held follows it down.
XNS out gate_n held vss sg13_hv_nmos w=3u l=0.45u             ; Ron at most 1.0 kohm at slow_cold
XPS out gate_p held out sg13_hv_pmos w=7.5u l=0.4u

* DUMMIES
* Larger than half size (NMOS 1.25, PMOS 0.75 of the switch). The hold edge is fast against the out source, so
* more than half of each channel's charge lands on held. Half-size dummies left -1.4 mV at 0.5 V, 3.6 V, -40 C.
XNDM held gate_p held vss sg13_hv_nmos w=3.75u l=0.45u
XPDM held gate_n held out sg13_hv_pmos w=5.6u l=0.4u

* HOLD CAPACITOR
XCH held vss cap_cmim w=81.65u l=81.65u                       ; 10 pF at 1.5 fF/um2

.ends khobridge_sample_hold
