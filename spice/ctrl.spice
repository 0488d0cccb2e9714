* local control buffers
.subckt ctrl EN_IN CLAMP_IN EN ENB CLAMP CLAMPB VDDA VSS

* input keepers
XKEN EN_IN VDDA VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1        $ about 1 uA while enabled, a floating EN_IN reads as power-down
XKCL CLAMP_IN VSS VDDA VDDA sg13_lv_pmos w=0.15u l=20u ng=1    $ 0.3 uA with the clamp open, a floating CLAMP_IN keeps it closed

* enable
XE1N en_n EN_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1       $ about 2 fF seen by the logic
XE1P en_n EN_IN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XE2N EN en_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2            $ 1.4 ns edges into 1 pF of switch gates at ss_cold
XE2P EN en_n VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=4
XE3N ENB EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XE3P ENB EN VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=4

* clamp
XC1N clamp_n CLAMP_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC1P clamp_n CLAMP_IN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XC2N CLAMP clamp_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XC2P CLAMP clamp_n VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=4
XC3N CLAMPB CLAMP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XC3P CLAMPB CLAMP VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=4

* wire loads across the macro
XCW1 EN VSS cparasitic c=30f
XCW2 ENB VSS cparasitic c=30f
XCW3 CLAMP VSS cparasitic c=30f
XCW4 CLAMPB VSS cparasitic c=30f
.ends ctrl
