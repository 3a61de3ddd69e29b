.subckt khobridge_logic_switch vddd vddd_seq switch_on_b vss

* HEADER
* Thick oxide because a thin PMOS leaks 15 nA a um at fast_hot against 0.12 nA. Its gate swings only to
* vddd, so the drive is sized at slow_cold with 1.08 V of gate voltage.
XMH vddd_seq switch_on_b vddd vddd sg13_hv_pmos w=10u l=0.4u ng=2  ; 19 uA at 50 mV and 53 uA at half rail at slow_cold, 1.2 nA off at fast_hot

* DECOUPLING
* One clock edge of the sequencer took 0.56 pC at fast_hot, with the kit's cells switching at 1.32 V, which
* left 0.953 of vddd on a single 10 pF cap_cmim. Thick-oxide NMOS gates give 4.2 fF per um2 with no gate
* leakage, against 1.5 fF per um2 for cap_cmim, whose 55 mohm series resistor also stopped ngspice while
* the rail came up (see the design failure notes). L = 2 um keeps the channel's RC under 0.1 ns.
XCD1 vss vddd_seq vss vss sg13_hv_nmos w=200u l=2u ng=10            ; 1.67 pF at 1.08 V, slow_cold, 10 of them 16.7 pF
XCD2 vss vddd_seq vss vss sg13_hv_nmos w=200u l=2u ng=10
XCD3 vss vddd_seq vss vss sg13_hv_nmos w=200u l=2u ng=10
XCD4 vss vddd_seq vss vss sg13_hv_nmos w=200u l=2u ng=10
XCD5 vss vddd_seq vss vss sg13_hv_nmos w=200u l=2u ng=10
XCD6 vss vddd_seq vss vss sg13_hv_nmos w=200u l=2u ng=10
XCD7 vss vddd_seq vss vss sg13_hv_nmos w=200u l=2u ng=10
XCD8 vss vddd_seq vss vss sg13_hv_nmos w=200u l=2u ng=10
XCD9 vss vddd_seq vss vss sg13_hv_nmos w=200u l=2u ng=10
XCD10 vss vddd_seq vss vss sg13_hv_nmos w=200u l=2u ng=10
.ends khobridge_logic_switch
