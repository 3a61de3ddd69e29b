.subckt khobridge_ref_buffer ref park fb vcm ibias chop chop_b vdda vss

* ENABLE
* Both enable phases come from chop alone, so the buffer and the park switch never act on a skewed pair.
* chop_b is not used.
XPI chop_n chop vdda vdda sg13_hv_pmos w=2.5u l=0.4u
XNI chop_n chop vss vss sg13_hv_nmos w=1u l=0.45u

* BIAS LINE
* The mirrors take ibias through a pass device only while chop is high, and their gates sit on vdda
* otherwise. The pass device carries no DC current, so it adds no mirror error.
XPB bias chop_n ibias vdda sg13_hv_pmos w=2u l=0.4u
XPU bias chop vdda vdda sg13_hv_pmos w=2u l=0.4u
XMT tail bias vdda vdda sg13_hv_pmos w=4.5u l=2u                 ; half a finger of XM8, 1.67 uA
XMS lift bias vdda vdda sg13_hv_pmos w=4.5u l=2u                 ; 1.67 uA into the output bias stack

* INPUT PAIR
* The pair sits in its own well tied to the tail, as in the op-amp, for headroom at 3.0 V and -40 C.
XM1 mirror ref tail tail sg13_hv_pmos w=40u l=2u ng=4            ; gm/ID 19 at 0.83 uA, L 2u, tables pmos_l2, WL 80 um2
XM2 first fb tail tail sg13_hv_pmos w=40u l=2u ng=4              ; matched to XM1

* MIRROR LOAD
XM3 mirror mirror vss vss sg13_hv_nmos w=10u l=8u ng=4           ; gm/ID 12 at 0.83 uA, L 8u, tables nmos_l8, WL 80 um2
XM4 first mirror vss vss sg13_hv_nmos w=10u l=8u ng=4            ; matched to XM3

* COMPENSATION
XCC first vss cap_cmim w=42u l=42u                               ; 2.65 pF, GBW near 1 MHz at gm 16 uS

* CLASS-AB OUTPUT
* Two source followers push and pull park. XMDP and XMDN are their replicas at the stack current, so the
* loop first, mid, lift, park holds the followers at ten times that current with no load. XMDP shares
* the park well with XMPO, which keeps the replica's body bias equal to the follower's.
XMDP vss first mid park sg13_hv_pmos w=6u l=0.5u                 ; replica of XMPO, 1.67 uA
XMDN lift lift mid vss sg13_hv_nmos w=5u l=1u                    ; replica of XMNO, 1.67 uA
XMPO sink first park park sg13_hv_pmos w=60u l=0.5u ng=10        ; ten replicas, 16.7 uA, gm/ID 14, tables pmos_l0.5
XMNO vdda lift park vss sg13_hv_nmos w=50u l=1u ng=10            ; ten replicas, 16.7 uA, gm/ID 18, tables nmos_l1

* POWER DOWN
* first cannot be pulled to vdda, because XM2 would then conduct backwards from first into the tail. first
* and the tail go to vss instead, which turns XMPO fully on, so the sinking follower is opened at its drain.
* Hazard: when chop rises, XMPO pulls park down until the loop has charged first.
XNE sink chop vss vss sg13_hv_nmos w=10u l=0.45u                 ; 0.2 kohm, 13 mV at 60 uA
XNL lift chop_n vss vss sg13_hv_nmos w=1u l=0.45u
XNF first chop_n vss vss sg13_hv_nmos w=1u l=0.45u
XNT tail chop_n vss vss sg13_hv_nmos w=1u l=0.45u

* PARK TO VCM WHILE OFF
* The single-ended pre-charge current of Cf flows here, as it did through the Cf park switch into vcm.
XNP park chop_n vcm vss sg13_hv_nmos w=20u l=0.45u ng=2          ; 109 ohm at slow_cold
XPP park chop vcm vcm sg13_hv_pmos w=50u l=0.4u ng=2

.ends khobridge_ref_buffer
