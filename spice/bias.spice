* beta-multiplier bias, constant-swing CML reference and LO centre-tap level
.subckt bias EN ENB IBLO IB1 IB2 VLOCM VDDA VSS
Xcore EN ENB IBLO IB1 IB2 VLOCM vp fb vset gref VDDA VSS bias_core
Xamp fb vset gref vp EN ENB VDDA VSS swing_amp
.ends bias

* The swing-reference amplifier is a subcircuit of its own, so that a bench can open its loop at fb.
.subckt bias_core EN ENB IBLO IB1 IB2 VLOCM vp fb vset gref VDDA VSS

* beta multiplier, K = 4
XMN1 vn vn VSS VSS sg13_lv_nmos w=4u l=2u ng=1          $ L = 2 um and W/L = 2, so the OTA mirrors sit in moderate inversion
XMN2a vp vn ns VSS sg13_lv_nmos w=4u l=2u ng=1
XMN2b vp vn ns VSS sg13_lv_nmos w=4u l=2u ng=1
XMN2c vp vn ns VSS sg13_lv_nmos w=4u l=2u ng=1
XMN2d vp vn ns VSS sg13_lv_nmos w=4u l=2u ng=1
XRS ns VSS VSS rppd w=1u l=24u b=0                      $ 6.3 kohm sets Iref near 20 uA at tt
XMP3 vn vp VDDA VDDA sg13_lv_pmos w=16u l=1u ng=4        $ wide so that MP3 stays saturated at ss_cold
XMP4 vp vp VDDA VDDA sg13_lv_pmos w=16u l=1u ng=4

* OTA bias, drawn out of IB1 and IB2
XMB1 IB1 vn VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XMB2 IB2 vn VSS VSS sg13_lv_nmos w=4u l=2u ng=1

* start-up
XMSP start ENB VDDA VDDA sg13_lv_pmos w=0.3u l=8u ng=1   $ weak pull-up, 0.7 to 1.6 uA over the corners
XMSS start vn VSS VSS sg13_lv_nmos w=1u l=1u ng=1        $ outpulls XMSP tenfold, so start sits near 20 mV once the core runs
XMSI vp start VSS VSS sg13_lv_nmos w=1u l=1u ng=1        $ injector, 50 nA of leakage at ff_hot
XMSO start ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ holds the injector off in power-down

* power-down
XMDP vp EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMDN vn ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDG gref EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* swing reference, 0.45 VDDA
XRT VDDA vset VSS rppd w=0.5u l=18u b=10          $ 11 segments over 9, about 190 kohm in all
XRB vset setsw VSS rppd w=0.5u l=18.01u b=8        $ 18.01 um absorbs the bends, so vset stays at 0.4505 VDDA as with 20 units
XMSW1 setsw EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1     $ Ron below 0.5% of the 84 kohm leg

* reference branch and IBLO source
XMR fb gref VDDA VDDA sg13_lv_pmos w=40u l=1u ng=8
XMO IBLO gref VDDA VDDA sg13_lv_pmos w=40u l=1u ng=8
* 35 units of the LO buffer load in series, seven strings of five, so that the CML swing tracks
* both the sheet and the head resistance of its loads
XRR1 fb rr1 VSS load_string
XRR2 rr1 rr2 VSS load_string
XRR3 rr2 rr3 VSS load_string
XRR4 rr3 rr4 VSS load_string
XRR5 rr4 rr5 VSS load_string
XRR6 rr5 rr6 VSS load_string
XRR7 rr6 VSS VSS load_string

* LO centre tap, 0.85 VDDA for CML tail headroom at ss_cold
XRLT VDDA VLOCM VSS rppd w=0.5u l=18u b=2          $ 3 segments over 17
XRLB VLOCM lcmsw VSS rppd w=0.5u l=17.88u b=16     $ 17.88 um absorbs the bends, so VLOCM stays at 0.850 VDDA
XMSW2 lcmsw EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCLCM VLOCM VSS cap_cmim w=36u l=36u                    $ 2 pF against LO leakage through the balun centre tap

* wire loads to the other blocks
XCW1 IBLO VSS cparasitic c=20f
XCW2 IB1 VSS cparasitic c=20f
XCW3 IB2 VSS cparasitic c=20f
XCW4 VLOCM VSS cparasitic c=20f
.ends bias_core

* five units of the LO buffer load in series
.subckt load_string A B VSS
XR1 A n1 VSS rppd w=4u l=2.3u b=0
XR2 n1 n2 VSS rppd w=4u l=2.3u b=0
XR3 n2 n3 VSS rppd w=4u l=2.3u b=0
XR4 n3 n4 VSS rppd w=4u l=2.3u b=0
XR5 n4 B VSS rppd w=4u l=2.3u b=0
.ends load_string

* error amplifier that holds fb at vset
* NMOS pair, because 0.45 VDDA leaves no room for a PMOS tail at ss_cold.
.subckt swing_amp FB SET OUT VP EN ENB VDDA VSS

* tail, a copy of Iref through its own wide diode
* A tail on the beta multiplier's gate vn has that mirror's Vdsat (0.16 V at ss_cold), more than
* the 0.13 V that a narrower pair left under it. Eight times the W/L brings it to 0.10 V.
XMAP tbias VP VDDA VDDA sg13_lv_pmos w=16u l=1u ng=4
XMAD tbias tbias dfoot VSS sg13_lv_nmos w=32u l=2u ng=8
XMAT atail tbias tfoot VSS sg13_lv_nmos w=32u l=2u ng=8

* tail footer, with a copy under the diode so that the mirror still matches
* In power-down vset floats to VDDA and turns XMA2 on, and the 32 um tail alone leaked 0.9 uA at
* ff_hot with its gate grounded.
XMFD dfoot EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMFT tfoot EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1     $ 2 to 3 mV
XMDT tbias ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* pair and mirror load
XMA1 adiode FB atail VSS sg13_lv_nmos w=40u l=0.5u ng=8   $ wide for a low Vgs, so that the tail sits 50 mV or more above its Vdsat
XMA2 OUT SET atail VSS sg13_lv_nmos w=40u l=0.5u ng=8
XMA3 adiode adiode VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1
XMA4 OUT adiode VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1
XCC OUT VDDA cap_cmim w=36u l=36u                     $ 2 pF dominant pole, crossover 35 to 59 MHz
.ends swing_amp
