.subckt khobridge_sample_hold out held track track_b isolate vdda vss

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
* The PMOS well sits on its own node, which follows out, so the held-side junctions carry only the pedestal.
* With the well on vdda their gate-edge leakage drooped held by 24 uV/us at fast_hot.
* Hazard: with isolate low, if out falls more than a diode drop below held during hold, held follows it down.
XNS out gate_n held vss sg13_hv_nmos w=3u l=0.45u             ; Ron at most 1.0 kohm at slow_cold
XPS out gate_p held well sg13_hv_pmos w=7.5u l=0.4u

* DUMMIES
* Larger than half size (NMOS 1.25, PMOS 0.75 of the switch). The hold edge is fast against the out source, so
* more than half of each channel's charge lands on held. Half-size dummies left -1.4 mV at 0.5 V, 3.6 V, -40 C.
XNDM held gate_p held vss sg13_hv_nmos w=3.75u l=0.45u
XPDM held gate_n held well sg13_hv_pmos w=5.6u l=0.4u

* WELL DECODE
* While isolate is high and the switch holds, the well leaves out for vdda, so out can move a volt either way
* in the other phase. The lift waits for tie, the last stage of the tie's gates, and the tie's three stages
* start only once lift_b has risen, so vdda and out are never joined through the well.
XPF1 follow isolate vdda vdda sg13_hv_pmos w=2.5u l=0.4u      ; 1u and 2.5u gates, 0.44 ns into 0.1 pF, tables drivers
XPF2 follow phase_b vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XNF1 follow isolate follow_stack vss sg13_hv_nmos w=1u l=0.45u
XNF2 follow_stack phase_b vss vss sg13_hv_nmos w=1u l=0.45u
XPL1 lift_stack follow vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XPL2 lift tie lift_stack vdda sg13_hv_pmos w=2.5u l=0.4u
XNL1 lift follow vss vss sg13_hv_nmos w=1u l=0.45u
XNL2 lift tie vss vss sg13_hv_nmos w=1u l=0.45u
XPL3 lift_b lift vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XNL3 lift_b lift vss vss sg13_hv_nmos w=1u l=0.45u
XPT1 tie_b follow vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XPT2 tie_b lift_b vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XNT1 tie_b follow tie_stack vss sg13_hv_nmos w=1u l=0.45u
XNT2 tie_stack lift_b vss vss sg13_hv_nmos w=1u l=0.45u
XPT3 tie_early tie_b vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XNT3 tie_early tie_b vss vss sg13_hv_nmos w=1u l=0.45u
XPT4 tie_p tie_early vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XNT4 tie_p tie_early vss vss sg13_hv_nmos w=1u l=0.45u
XPT5 tie tie_p vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XNT5 tie tie_p vss vss sg13_hv_nmos w=1u l=0.45u

* WELL SWITCHES
XPW well lift_b vdda vdda sg13_hv_pmos w=2.5u l=0.4u         ; lifts under 0.1 pF of well in a few ns
XNW out tie well vss sg13_hv_nmos w=1u l=0.45u               ; carries only the well's leakage
XPWT out tie_p well vdda sg13_hv_pmos w=2.5u l=0.4u

* HOLD CAPACITOR
XCH held vss cap_cmim w=51.5u l=129.45u                       ; 10 pF at 1.5 fF/um2, drawn over the devices

.ends khobridge_sample_hold
