.subckt khobridge_bias ibias bias_good pwr pwr_b vdda vss

* BETA MULTIPLIER CORE
XMN1 ngate ngate vss vss sg13_hv_nmos w=8u l=2u ng=2     ; 5 uA at gm/ID 10, L 2u, tables nmos_l2
XMN2A pgate ngate nsrc vss sg13_hv_nmos w=8u l=2u ng=2   ; four copies of MN1, K = 4
XMN2B pgate ngate nsrc vss sg13_hv_nmos w=8u l=2u ng=2
XMN2C pgate ngate nsrc vss sg13_hv_nmos w=8u l=2u ng=2
XMN2D pgate ngate nsrc vss sg13_hv_nmos w=8u l=2u ng=2
XMP3 ngate pgate vdda vdda sg13_hv_pmos w=12u l=2u ng=2  ; 5 uA at gm/ID 8, L 2u, tables pmos_l2
XMP4 pgate pgate vdda vdda sg13_hv_pmos w=12u l=2u ng=2
XRS nsrc vss vss rppd w=1u l=71u b=0                     ; 18.5 kohm, set for 10 uA out at tt

* OUTPUT MIRROR
XMNO1 ibias ngate vss vss sg13_hv_nmos w=8u l=2u ng=2    ; two copies of MN1 sink 10 uA
XMNO2 ibias ngate vss vss sg13_hv_nmos w=8u l=2u ng=2

* CURRENT DETECTOR
* det rises only when the PMOS copy outruns a sink that does not depend on the core, so the zero state
* reads as no current. The diode in the copy's path also holds det under the comparator threshold until
* vdda clears about two device thresholds (1.9 V at tt, 2.3 V at slow_cold).
XMPD ncopy pgate vdda vdda sg13_hv_pmos w=12u l=2u ng=2  ; full copy of MP3, 5 uA
XMPH det det ncopy vdda sg13_hv_pmos w=0.5u l=10u        ; long diode, sets the vdda threshold

* Only the stack devices at the rail are switched, to keep the gate charge of the long devices off det.
* Switched next to det, they lifted bias_good for about 0.2 us at the pwr edge with the core at zero.
XMNDA det vdda nsink1 vss sg13_hv_nmos w=0.5u l=40u      ; three in series sink about 1.2 uA
XMNDB nsink1 vdda nsink2 vss sg13_hv_nmos w=0.5u l=40u
XMNDC nsink2 pwr vss vss sg13_hv_nmos w=0.5u l=40u
XMNDZ det pwr_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* COMPARATOR AND OUTPUT
XMNC detb det vss vss sg13_hv_nmos w=0.5u l=2u           ; trips near one NMOS threshold
XMPLA detb vss nload vdda sg13_hv_pmos w=0.5u l=40u      ; weak load from outside the core, detb high at zero
XMPLB nload pwr_b vdda vdda sg13_hv_pmos w=0.5u l=40u
XMPZ detb pwr vdda vdda sg13_hv_pmos w=0.5u l=0.4u

XMPI bias_good detb vdda vdda sg13_hv_pmos w=2u l=0.4u
XMNI bias_good detb vss vss sg13_hv_nmos w=1u l=0.45u

* START-UP
XMSA pgate detb nstart vss sg13_hv_nmos w=0.5u l=8u      ; weak kick, peak current about twice final
XMSB nstart pwr ngate vss sg13_hv_nmos w=0.5u l=8u

* POWER DOWN
XMPOFF pgate pwr vdda vdda sg13_hv_pmos w=1u l=0.4u
XMNOFF ngate pwr_b vss vss sg13_hv_nmos w=1u l=0.45u

.ends khobridge_bias
