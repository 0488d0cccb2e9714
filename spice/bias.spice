* beta-multiplier bias, constant-swing CML reference and LO centre-tap level
.subckt bias EN ENB IBLO IB1 IB2 VLOCM VDDA VSS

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
XRT1 VDDA st1 VSS rppd w=0.5u l=18u b=0
XRT2 st1 st2 VSS rppd w=0.5u l=18u b=0
XRT3 st2 st3 VSS rppd w=0.5u l=18u b=0
XRT4 st3 st4 VSS rppd w=0.5u l=18u b=0
XRT5 st4 st5 VSS rppd w=0.5u l=18u b=0
XRT6 st5 st6 VSS rppd w=0.5u l=18u b=0
XRT7 st6 st7 VSS rppd w=0.5u l=18u b=0
XRT8 st7 st8 VSS rppd w=0.5u l=18u b=0
XRT9 st8 st9 VSS rppd w=0.5u l=18u b=0
XRT10 st9 st10 VSS rppd w=0.5u l=18u b=0
XRT11 st10 vset VSS rppd w=0.5u l=18u b=0
XRB1 vset sb1 VSS rppd w=0.5u l=18u b=0
XRB2 sb1 sb2 VSS rppd w=0.5u l=18u b=0
XRB3 sb2 sb3 VSS rppd w=0.5u l=18u b=0
XRB4 sb3 sb4 VSS rppd w=0.5u l=18u b=0
XRB5 sb4 sb5 VSS rppd w=0.5u l=18u b=0
XRB6 sb5 sb6 VSS rppd w=0.5u l=18u b=0
XRB7 sb6 sb7 VSS rppd w=0.5u l=18u b=0
XRB8 sb7 sb8 VSS rppd w=0.5u l=18u b=0
XRB9 sb8 setsw VSS rppd w=0.5u l=18u b=0
XMSW1 setsw EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1     $ Ron below 0.5% of the 84 kohm leg

* error amplifier, NMOS pair because 0.45 VDDA leaves no room for a PMOS tail at ss_cold
XMAT atail vn VSS VSS sg13_lv_nmos w=4u l=2u ng=1       $ Iref, sets the slew into CC
XMA1 adiode fb atail VSS sg13_lv_nmos w=20u l=0.5u ng=4
XMA2 gref vset atail VSS sg13_lv_nmos w=20u l=0.5u ng=4
XMA3 adiode adiode VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1
XMA4 gref adiode VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1
XCC gref VDDA cap_cmim w=36u l=36u                     $ 2 pF dominant pole, crossover 40 to 70 MHz, margin 58 deg or more

* reference branch and IBLO source
XMR fb gref VDDA VDDA sg13_lv_pmos w=40u l=1u ng=8
XMO IBLO gref VDDA VDDA sg13_lv_pmos w=40u l=1u ng=8
XRR1 fb rr1 VSS rppd w=4u l=2.3u b=0   $ 35 units of the LO buffer load, so the swing tracks the sheet
XRR2 rr1 rr2 VSS rppd w=4u l=2.3u b=0
XRR3 rr2 rr3 VSS rppd w=4u l=2.3u b=0
XRR4 rr3 rr4 VSS rppd w=4u l=2.3u b=0
XRR5 rr4 rr5 VSS rppd w=4u l=2.3u b=0
XRR6 rr5 rr6 VSS rppd w=4u l=2.3u b=0
XRR7 rr6 rr7 VSS rppd w=4u l=2.3u b=0
XRR8 rr7 rr8 VSS rppd w=4u l=2.3u b=0
XRR9 rr8 rr9 VSS rppd w=4u l=2.3u b=0
XRR10 rr9 rr10 VSS rppd w=4u l=2.3u b=0
XRR11 rr10 rr11 VSS rppd w=4u l=2.3u b=0
XRR12 rr11 rr12 VSS rppd w=4u l=2.3u b=0
XRR13 rr12 rr13 VSS rppd w=4u l=2.3u b=0
XRR14 rr13 rr14 VSS rppd w=4u l=2.3u b=0
XRR15 rr14 rr15 VSS rppd w=4u l=2.3u b=0
XRR16 rr15 rr16 VSS rppd w=4u l=2.3u b=0
XRR17 rr16 rr17 VSS rppd w=4u l=2.3u b=0
XRR18 rr17 rr18 VSS rppd w=4u l=2.3u b=0
XRR19 rr18 rr19 VSS rppd w=4u l=2.3u b=0
XRR20 rr19 rr20 VSS rppd w=4u l=2.3u b=0
XRR21 rr20 rr21 VSS rppd w=4u l=2.3u b=0
XRR22 rr21 rr22 VSS rppd w=4u l=2.3u b=0
XRR23 rr22 rr23 VSS rppd w=4u l=2.3u b=0
XRR24 rr23 rr24 VSS rppd w=4u l=2.3u b=0
XRR25 rr24 rr25 VSS rppd w=4u l=2.3u b=0
XRR26 rr25 rr26 VSS rppd w=4u l=2.3u b=0
XRR27 rr26 rr27 VSS rppd w=4u l=2.3u b=0
XRR28 rr27 rr28 VSS rppd w=4u l=2.3u b=0
XRR29 rr28 rr29 VSS rppd w=4u l=2.3u b=0
XRR30 rr29 rr30 VSS rppd w=4u l=2.3u b=0
XRR31 rr30 rr31 VSS rppd w=4u l=2.3u b=0
XRR32 rr31 rr32 VSS rppd w=4u l=2.3u b=0
XRR33 rr32 rr33 VSS rppd w=4u l=2.3u b=0
XRR34 rr33 rr34 VSS rppd w=4u l=2.3u b=0
XRR35 rr34 VSS VSS rppd w=4u l=2.3u b=0

* LO centre tap, 0.85 VDDA for CML tail headroom at ss_cold
XRLT1 VDDA lt1 VSS rppd w=0.5u l=18u b=0
XRLT2 lt1 lt2 VSS rppd w=0.5u l=18u b=0
XRLT3 lt2 VLOCM VSS rppd w=0.5u l=18u b=0
XRLB1 VLOCM lb1 VSS rppd w=0.5u l=18u b=0
XRLB2 lb1 lb2 VSS rppd w=0.5u l=18u b=0
XRLB3 lb2 lb3 VSS rppd w=0.5u l=18u b=0
XRLB4 lb3 lb4 VSS rppd w=0.5u l=18u b=0
XRLB5 lb4 lb5 VSS rppd w=0.5u l=18u b=0
XRLB6 lb5 lb6 VSS rppd w=0.5u l=18u b=0
XRLB7 lb6 lb7 VSS rppd w=0.5u l=18u b=0
XRLB8 lb7 lb8 VSS rppd w=0.5u l=18u b=0
XRLB9 lb8 lb9 VSS rppd w=0.5u l=18u b=0
XRLB10 lb9 lb10 VSS rppd w=0.5u l=18u b=0
XRLB11 lb10 lb11 VSS rppd w=0.5u l=18u b=0
XRLB12 lb11 lb12 VSS rppd w=0.5u l=18u b=0
XRLB13 lb12 lb13 VSS rppd w=0.5u l=18u b=0
XRLB14 lb13 lb14 VSS rppd w=0.5u l=18u b=0
XRLB15 lb14 lb15 VSS rppd w=0.5u l=18u b=0
XRLB16 lb15 lb16 VSS rppd w=0.5u l=18u b=0
XRLB17 lb16 lcmsw VSS rppd w=0.5u l=18u b=0
XMSW2 lcmsw EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCLCM VLOCM VSS cap_cmim w=36u l=36u                    $ 2 pF against LO leakage through the balun centre tap

* wire loads to the other blocks
XCW1 IBLO VSS cparasitic c=20f
XCW2 IB1 VSS cparasitic c=20f
XCW3 IB2 VSS cparasitic c=20f
XCW4 VLOCM VSS cparasitic c=20f
.ends bias
