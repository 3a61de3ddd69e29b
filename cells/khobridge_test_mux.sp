.subckt khobridge_test_mux out held atb atb_out atb_out_b atb_held atb_held_b isolate vdda vss

* OUT TO ATB
XNO out atb_out atb vss sg13_hv_nmos w=4u l=0.45u             ; 1.1 kohm at slow_cold, 1.3 kohm at 3.0 V, 125 C
XPO out atb_out_b atb vdda sg13_hv_pmos w=10u l=0.4u

* HELD TO ATB, T-SWITCH
* The held-side PMOS well sits on the middle node, which is tied to out while the path is off, so the
* junctions on held carry only the pedestal. With the well on vdda a 15u PMOS leaked 270 pA into held at
* fast_hot. The bus-side PMOS keeps its well on vdda, so a driven bus cannot forward-bias into out.
XNH1 held atb_held middle vss sg13_hv_nmos w=6u l=0.45u       ; two in series, 1.2 kohm at slow_cold
XPH1 held atb_held_b middle well sg13_hv_pmos w=15u l=0.4u
XNH2 middle atb_held atb vss sg13_hv_nmos w=6u l=0.45u
XPH2 middle atb_held_b atb vdda sg13_hv_pmos w=15u l=0.4u
XNT middle atb_held_b out vss sg13_hv_nmos w=1u l=0.45u       ; only carries junction leakage
XPT middle atb_held out vdda sg13_hv_pmos w=2.5u l=0.4u

* WELL DECODE
* While isolate is high and the held path is off, XPH1's well leaves the middle node for vdda, because out
* moves a volt away from held in the other phase and would forward-bias XPH1's junction on held. The middle
* node itself stays on out. Tied to vdda it left XPH1 at zero gate drive with up to 2.8 V across it, and held
* moved 12.8 mV in 44 us at fast_hot against 4.5 mV with the well alone lifted.
* The lift waits for tie, the last stage of the tie's gates, and the tie's three stages start only once
* lift_b has risen, so vdda and the middle node are never joined.
XPF1 follow isolate vdda vdda sg13_hv_pmos w=2.5u l=0.4u      ; 1u and 2.5u gates, 0.44 ns into 0.1 pF, tables drivers
XPF2 follow atb_held_b vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XNF1 follow isolate follow_stack vss sg13_hv_nmos w=1u l=0.45u
XNF2 follow_stack atb_held_b vss vss sg13_hv_nmos w=1u l=0.45u
XPL1 lift_stack follow vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XPL2 lift tie lift_stack vdda sg13_hv_pmos w=2.5u l=0.4u
XNL1 lift follow vss vss sg13_hv_nmos w=1u l=0.45u
XNL2 lift tie vss vss sg13_hv_nmos w=1u l=0.45u
XPL3 lift_b lift vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XNL3 lift_b lift vss vss sg13_hv_nmos w=1u l=0.45u
XPG1 tie_b follow vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XPG2 tie_b lift_b vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XNG1 tie_b follow tie_stack vss sg13_hv_nmos w=1u l=0.45u
XNG2 tie_stack lift_b vss vss sg13_hv_nmos w=1u l=0.45u
XPG3 tie_early tie_b vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XNG3 tie_early tie_b vss vss sg13_hv_nmos w=1u l=0.45u
XPG4 tie_p tie_early vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XNG4 tie_p tie_early vss vss sg13_hv_nmos w=1u l=0.45u
XPG5 tie tie_p vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XNG5 tie tie_p vss vss sg13_hv_nmos w=1u l=0.45u

* WELL SWITCHES
XPW well lift_b vdda vdda sg13_hv_pmos w=2.5u l=0.4u         ; lifts XPH1's well in a few ns
XNW middle tie well vss sg13_hv_nmos w=1u l=0.45u            ; carries only the well's leakage
XPWT middle tie_p well vdda sg13_hv_pmos w=2.5u l=0.4u
.ends khobridge_test_mux
