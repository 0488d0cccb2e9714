* CML LO buffer with a constant-swing tail
.subckt lobuf INP INN OUTP OUTN IBIAS EN ENB VDDA VSS

* loads, two 205 ohm units a side
* The output pole sets the gate swing at 5.8 GHz, so the loads are halved and the tail doubled.
* The bias reference is 35 units of 4u x 2.3u in series, mirrored 1:76. The loads are 3 um long,
* which raises the swing 1.3 times above the reference's I*R, enough to turn the switches off.
XRLP1 VDDA OUTP VSS rppd w=4u l=3u b=0
XRLP2 VDDA OUTP VSS rppd w=4u l=3u b=0
XRLN1 VDDA OUTN VSS rppd w=4u l=3u b=0
XRLN2 VDDA OUTN VSS rppd w=4u l=3u b=0

* input pair, INP high pulls OUTN low
XM1 OUTN INP tail VSS sg13_lv_nmos w=72u l=0.13u ng=24   $ wide, the LO reaches it at only 0.25 V a side
XM2 OUTP INN tail VSS sg13_lv_nmos w=72u l=0.13u ng=24

* tail mirror 1:76
XMD IBIAS IBIAS dfoot VSS sg13_lv_nmos w=8u l=0.3u ng=2
XMT tail gate tfoot VSS sg13_lv_nmos w=608u l=0.3u ng=152   $ same finger as the diode, 6.5 mA at tt, Vds 0.17 V against Vdsat 0.14 V at ss_cold

* tail footer, with a scaled copy under the diode so that the mirror still matches
* The tail alone leaks tens of uA at ff_hot with its gate grounded, so it is stacked on a switch.
XMFT tfoot EN VSS VSS sg13_lv_nmos w=304u l=0.13u ng=76   $ about 14 mV at 6.5 mA
XMFD dfoot EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* power-down, the mirror gate is opened from the diode and grounded
XMPN IBIAS EN gate VSS sg13_lv_nmos w=8u l=0.13u ng=2   $ wide, both halves sit near mid-supply and would otherwise be a slow resistor into the gate cap
XMPP IBIAS ENB gate VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XMOFF gate ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCG gate VSS cap_cmim w=36u l=36u   $ 2 pF, holds the mirror gate against the 2fLO kick through the tail's Cgd when the LO starts
.ends lobuf
