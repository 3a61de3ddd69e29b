.subckt khobridge_test_mux out held atb atb_out atb_out_b atb_held atb_held_b vdda vss

* OUT TO ATB
XNO out atb_out atb vss sg13_hv_nmos w=4u l=0.45u             ; 1.1 kohm at slow_cold, 1.3 kohm at 3.0 V, 125 C
XPO out atb_out_b atb vdda sg13_hv_pmos w=10u l=0.4u

* HELD TO ATB, T-SWITCH
* The held-side PMOS well sits on the middle node, which is tied to out while the path is off, so the
* junctions on held carry only the pedestal. With the well on vdda a 15u PMOS leaked 270 pA into held at
* fast_hot. The bus-side PMOS keeps its well on vdda, so a driven bus cannot forward-bias into out.
XNH1 held atb_held middle vss sg13_hv_nmos w=6u l=0.45u       ; two in series, 1.2 kohm at slow_cold
XPH1 held atb_held_b middle middle sg13_hv_pmos w=15u l=0.4u
XNH2 middle atb_held atb vss sg13_hv_nmos w=6u l=0.45u
XPH2 middle atb_held_b atb vdda sg13_hv_pmos w=15u l=0.4u
XNT middle atb_held_b out vss sg13_hv_nmos w=1u l=0.45u       ; only carries junction leakage
XPT middle atb_held out vdda sg13_hv_pmos w=2.5u l=0.4u
.ends khobridge_test_mux
