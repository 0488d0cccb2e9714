* whole downconverter with its LO running, for the held-phase benches' gate levels and IF source
* The deck sets rf_emf, the RF EMF per side (0 for an idle RF source), and may drive an IF
* test current into if_testp and if_testn, which are the TIA's inputs. VSENSEP carries a 40 MHz
* sine from 70 ns whose amplitude is zero unless the deck alters it.

* LO, 0 dBm from 50 ohm; the second source cancels the first one's low level, so the LO
* starts from zero on a rising edge and the coupling caps start balanced
VLOA loa 0 PULSE(-0.5 0.5 0.1n 25p 25p 61.2069p 172.4138p)
VLOB loemf loa PULSE(0.5 0 0.1n 25p 25p 1 2)
Xlo loemf lo_p1 loip loin vlocm lo_port

* RF at LO + 40 MHz from 100 ohm differential
VRFP rfemfp 0 SIN(0 {rf_emf} 5.84g 0.1n)
VRFN rfemfn 0 SIN(0 {-rf_emf} 5.84g 0.1n)
Xrf rfemfp rfemfn rfp1 rfp2 rfp rfn rf_port

Xdut rfp rfn loip loin ifp ifn en_in clamp_in vlocm vdda 0 if_testp if_testn downconv_sensed
Xload ifp ifn 0 if_load

* The top level again, with zero-volt sensors between the core's IF pins and the TIA, so that a
* deck can read the current into the ring and inject at if_testp and if_testn. Its lines must
* follow spice/downconv.spice.
.subckt downconv_sensed RFP RFN LOIP LOIN IFP IFN EN_IN CLAMP_IN VLOCM VDDA VSS TIAP TIAN
Xctrl EN_IN CLAMP_IN en enb clamp clampb VDDA VSS ctrl
Xbias en enb iblo ib1 ib2 VLOCM VDDA VSS bias
Xcore RFP RFN tip tin LOIP LOIN iblo en enb VDDA VSS rx_core
VSENSEP tip TIAP dc 0 SIN(0 0 40meg 70n)
VSENSEN tin TIAN 0
Xtia TIAP TIAN IFP IFN ib1 ib2 en enb clamp VDDA VSS tia
.ends downconv_sensed

.include switch_unit.inc

* conductance probes, one switch unit (a quarter of a switch) on each gate line, source at the
* ring's DC level. Each gate line drives two probes at +5 mV and -5 mV through controlled sources,
* which load nothing. Their gate-drain displacement currents are equal, so the difference of the
* two drain currents is the channel conductance alone.
ECMP ring_level ring_half xdut.tip 0 0.5
ECMN ring_half 0 xdut.tin 0 0.5
EGP probe_gate_p 0 xdut.xcore.lop 0 1
EGN probe_gate_n 0 xdut.xcore.lon 0 1
VPROBEPU probe_pu ring_level 5m
VPROBEPL probe_pl ring_level -5m
VPROBENU probe_nu ring_level 5m
VPROBENL probe_nl ring_level -5m
XMPROBEPU probe_pu probe_gate_p ring_level 0 switch_unit
XMPROBEPL probe_pl probe_gate_p ring_level 0 switch_unit
XMPROBENU probe_nu probe_gate_n ring_level 0 switch_unit
XMPROBENL probe_nl probe_gate_n ring_level 0 switch_unit

* threshold replica of one switch unit at the ring's DC level (0.1 uA per square), as in conv
IVT 0 vtg {0.1u*10/0.13}
XMVT vtg vtg ring_level 0 sg13_lv_nmos w=10u l=0.13u ng=4
