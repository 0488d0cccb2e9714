* IF transimpedance amplifier around the OTA
.include ota.spice

.subckt tia INP INN OUTP OUTN IB1 IB2 EN ENB CLAMP VDDA VSS
Xota INP INN OUTP OUTN vocm IB1 IB2 EN ENB VDDA VSS ota
Xnet INP INN OUTP OUTN vocm EN ENB CLAMP VDDA VSS tia_network
.ends tia

* Passives and switches around the OTA, kept apart so that the loop bench can open the loop at the OTA inputs.
.subckt tia_network INP INN OUTP OUTN vocm EN ENB CLAMP VDDA VSS

* feedback, crossed so that current into INP raises OUTP
XRF1 OUTN INP VSS rppd w=4u l=7u                   $ 470 ohm
XRF2 OUTP INN VSS rppd w=4u l=7u
XCF1 OUTN INP cap_cmim w=31.5u l=31.5u             $ 1.5 pF
XCF2 OUTP INN cap_cmim w=31.5u l=31.5u
XCIN INP INN cap_cmim w=51.5u l=51.5u              $ 4 pF, shunts the LO feedthrough from the ring

* Vocm = VDDA/3 from three equal rppd units
XRV1 VDDA vtop VSS rppd w=1u l=50u                 $ 13 kohm units, 30 uA
XRV2 vtop vocm VSS rppd w=1u l=50u
XRV3 vocm vbot VSS rppd w=1u l=50u
XSV1 vbot EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2  $ near 50 ohm, 0.4% of a unit
XCV1 vocm VSS cap_cmim w=20u l=20u                 $ 0.6 pF

* IF clamp and power-down pull-downs
* The loop holds the outputs at the input current times the feedback, so the clamp shorts each
* feedback resistor as well as the outputs. Across the outputs alone it only loads a closed loop.
XSC1 OUTP CLAMP OUTN VSS sg13_lv_nmos w=10u l=0.13u ng=2
XSC2 INP CLAMP OUTN VSS sg13_lv_nmos w=120u l=0.13u ng=24   $ about 23 ohm at ss_cold against the 470 ohm RF
XSC3 INN CLAMP OUTP VSS sg13_lv_nmos w=120u l=0.13u ng=24
XSP1 OUTP ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSP2 OUTN ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* wire loads
XCW1 INP VSS cparasitic c=20f
XCW2 INN VSS cparasitic c=20f
XCW3 OUTP VSS cparasitic c=25f
XCW4 OUTN VSS cparasitic c=25f
.ends tia_network
