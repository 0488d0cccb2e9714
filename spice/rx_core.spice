* drawn core, CML LO buffer driving the switching ring through AC-coupled gates
.include lobuf.spice
.include ring.spice

.subckt rx_core RFP RFN IFP IFN LOIP LOIN IBLO EN ENB VDDA VSS
Xbuf LOIP LOIN cmlp cmln IBLO EN ENB VDDA VSS lobuf
Xring RFP RFN IFP IFN lop lon VSS ring

* gate coupling, bottom plate on the CML side
XCCP lop cmlp cap_cmim w=36u l=36u   $ 1.9 pF against 0.2 to 0.4 pF of eight switch units
XCCN lon cmln cap_cmim w=36u l=36u
XRBP lop gbias VSS rppd w=0.5u l=7.5u b=0   $ 4 kohm, 9 ns with the coupling cap, so the gate mean settles well inside 50 ns
XRBN lon gbias VSS rppd w=0.5u l=7.5u b=0

* replica current, a third of IBLO
XMRN pmir IBLO VSS VSS sg13_lv_nmos w=2.2u l=0.3u ng=1   $ IBLO sits one footer drop above the diode, so this is narrower than a third
XMRP1 pmir pmir VDDA VDDA sg13_lv_pmos w=40u l=0.5u ng=8   $ weak inversion, because gbias comes within 70 mV of VDDA at ss_cold
XMRP2 gbias pmir VDDA VDDA sg13_lv_pmos w=40u l=0.5u ng=8

* threshold replica, three fingers of a switch unit with its source at VDDA/3
* Its 30 uA puts gbias 49 to 168 mV above Vocm + Vt from ss_cold to ff_hot, low enough that
* the gate swing turns each switch off for a third of the cycle at every corner. The divider
* top is shortened to absorb that current, which scales with VDDA over rppd like the divider.
XMREP gbias gbias vrs VSS sg13_lv_nmos w=7.5u l=0.13u ng=3
XRS1 VDDA vrs VSS rppd w=0.5u l=15.8u b=0
XRS2 vrs rsw VSS rppd w=0.5u l=18u b=0
XRS3 vrs rsw VSS rppd w=0.5u l=18u b=0
XRS4 vrs rsw VSS rppd w=0.5u l=18u b=0
XMRS rsw EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2   $ wide, it carries the 130 uA divider and replica current
XCGB gbias VSS cap_cmim w=18u l=18u   $ 0.5 pF, holds gbias against the 2fLO common mode from the gate lines

* power-down, mirror cut and gate bias to VDDA
* gbias waits at VDDA rather than VSS, so at enable it has only 0.1 V to fall through the
* replica instead of 1 V to rise on the 30 uA mirror, which arrives 250 ns late at ss_cold.
XMRO gbias EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMRU pmir EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMIO IBLO ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ IBLO floats to 0.5 V on PMOS leakage at ff_hot and opens the mirror against XMRU

.ends rx_core
