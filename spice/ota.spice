* fully differential two-stage Miller OTA, PMOS input, continuous-time CMFB
.subckt ota INP INN OUTP OUTN VOCM IB1 IB2 EN ENB VDDA VSS
Xamp INP INN OUTP OUTN cms VOCM IB1 IB2 EN ENB VDDA VSS ota_amp
Xsense OUTP OUTN cms VSS ota_sense
.ends ota

* The sense network is a subcircuit of its own so that the loop bench can open the CMFB loop at cms.
.subckt ota_amp INP INN OUTP OUTN cms VOCM IB1 IB2 EN ENB VDDA VSS

* bias mirrors, 20 uA drawn out of IB1 and IB2
XMD1 IB1 IB1 VDDA VDDA sg13_lv_pmos w=8u l=0.3u ng=2      $ 2.5 uA/um, tail Vdsat 0.14 V against 0.18 V of Vds at ss_cold
XMD2 IB2 IB2 VDDA VDDA sg13_lv_pmos w=4u l=0.3u ng=1      $ 5 uA/um, output loads may take a larger Vdsat

* first stage
XMT  tail IB1 VDDA VDDA sg13_lv_pmos w=384u l=0.3u ng=96  $ x48, 0.96 mA, gm1 for the IF bandwidth at ss_cold
* The pair sits in its own n-well tied to the common source node, so it has no body effect and
* keeps its Vsg (and the tail Vds) inside 1.08 V at ss_cold.
XMP1 x1p INP tail tail sg13_lv_pmos w=256u l=0.15u ng=32  $ 0.48 mA at gm/Id near 16 (tt), pair mismatch 0.5 mV sigma, near 1 mV with the loads
XMP2 x1n INN tail tail sg13_lv_pmos w=256u l=0.15u ng=32
XML1 x1p cmfb VSS VSS sg13_lv_nmos w=28u l=0.5u ng=4      $ low gm/Id for noise, yet saturated with x1p near 0.4 V at 1.08 V and 125 C
XML2 x1n cmfb VSS VSS sg13_lv_nmos w=28u l=0.5u ng=4
* A small fixed current into each first-stage output keeps the second stage on when the pair is cut
* off. Without it, an output common mode near VDDA (as at enable) reaches the inputs through RF, turns
* the pair off and holds the outputs high.
XMF1 x1p IB1 VDDA VDDA sg13_lv_pmos w=8u l=0.3u ng=2      $ x1, 20 uA
XMF2 x1n IB1 VDDA VDDA sg13_lv_pmos w=8u l=0.3u ng=2

* second stage
XMN1 OUTP x1p VSS VSS sg13_lv_nmos w=288u l=0.13u ng=48   $ 1.5 mA at tt, 2.5 mA hot at 1.08 V, wide for a low Vdsat at the bottom of the swing
XMN2 OUTN x1n VSS VSS sg13_lv_nmos w=288u l=0.13u ng=48
XMO1 OUTP IB2 VDDA VDDA sg13_lv_pmos w=280u l=0.3u ng=70  $ x70, 1.4 mA
XMO2 OUTN IB2 VDDA VDDA sg13_lv_pmos w=280u l=0.3u ng=70

* Miller compensation
XRZ1 x1p z1p VSS rppd w=2u l=3.6u                         $ 500 ohm, left-half-plane zero near 0.5 GHz buys back the phase of the input network
XRZ2 x1n z1n VSS rppd w=2u l=3.6u
XCC1 z1p OUTP cap_cmim w=22u l=22u                        $ 0.73 pF, gm1/Cc near 1.7 GHz
XCC2 z1n OUTN cap_cmim w=22u l=22u

* CMFB amplifier, drives the first-stage loads
XMCT ctail IB1 VDDA VDDA sg13_lv_pmos w=192u l=0.3u ng=48 $ x24, half the pair's tail
XMC1 cmfb cms ctail ctail sg13_lv_pmos w=48u l=0.15u ng=8
XMC2 cmref VOCM ctail ctail sg13_lv_pmos w=48u l=0.15u ng=8
XMC3 cmfb cmfb VSS VSS sg13_lv_nmos w=14u l=0.5u ng=2     $ 1:2 into each first-stage load
XMC4 cmref cmref VSS VSS sg13_lv_nmos w=14u l=0.5u ng=2

* power-down
XSW1 IB1 EN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XSW2 IB2 EN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XSW3 cmfb ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSW4 x1p ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSW5 x1n ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends ota_amp

.subckt ota_sense OUTP OUTN cms VSS
XRS1 OUTP cms VSS rppd w=1u l=77u                         $ 20 kohm, light next to the 5 kohm IF load per side
XRS2 OUTN cms VSS rppd w=1u l=77u
XCS1 OUTP cms cap_cmim w=8u l=8u                          $ 0.1 pF bypass puts the sense zero near 80 MHz
XCS2 OUTN cms cap_cmim w=8u l=8u
.ends ota_sense
