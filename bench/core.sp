Conversion of a 5.8 GHz tone by the core, with the rest of the macro around it
* Sign: LO, RF and IF are positive when the P net is above the N net. The macro starts
* enabled with its clamp open, and the LO and RF start at zero time.
.include ../spice/downconv.spice
.include ports.inc

VDD vdda 0 {vdd}
VDDD vddd 0 {vddd}
REN vddd en_in 1k
RCLAMP clamp_in 0 1k

* LO, 0 dBm trapezoid from 50 ohm
VLO loemf 0 PULSE(-0.5 0.5 0 25p 25p 61.2069p 172.4138p)
Xlo loemf lo_p1 loip loin vlocm lo_port

* RF at LO + fif, -30 dBm available from 100 ohm differential; the record carries fif
.param fif=40e6
VRFP rfemfp 0 SIN(0 14.14m {5.8e9 + fif})
VRFN rfemfn 0 SIN(0 -14.14m {5.8e9 + fif})
BIF ifhz 0 V={fif}
Xrf rfemfp rfemfn rfp1 rfp2 rfp rfn rf_port

Xdut rfp rfn loip loin ifp ifn en_in clamp_in vlocm vdda 0 downconv
Xload ifp ifn 0 if_load

* threshold replica of one switch unit at the ring's DC level (0.1 uA per square)
VVTS vts 0 {vdd/3}
IVT 0 vtg {0.1u*10/0.13}
XMVT vtg vtg vts 0 sg13_lv_nmos w=10u l=0.13u ng=4

* conductance probes, one switch unit on each gate line at the ring's DC level, as in the
* held-phase benches (bench/lo_run.inc)
.include switch_unit.inc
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

* Resolved to reltol = 1e-3, as in the conversion bench.
.options reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn) v(rfp1) v(rfp2) v(rfemfp) v(rfemfn) v(xdut.xcore.lop) v(xdut.xcore.lon)
+ v(xdut.tip) v(xdut.tin) i(vdd) v(vtg) v(vts) v(ifhz)
+ i(vprobepu) i(vprobepl) i(vprobenu) i(vprobenl)
* 50 ns of settling, then whole IF periods of at least 25 ns
op
let periods = ceil(25n * v(ifhz) - 1e-6)
let tstop = 51n + periods / v(ifhz)
tran 1n $&tstop
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
let lop = v(xdut.xcore.lop)
let lon = v(xdut.xcore.lon)
let lod = lop - lon
let ringcm = (v(xdut.tip) + v(xdut.tin)) / 2
let prim = v(rfp1) - v(rfp2)
let emf = v(rfemfp) - v(rfemfn)
let idd = -i(vdd)
let vt = v(vtg) - v(vts)
let ifhz = v(ifhz)
let g_lop = (i(vprobepl) - i(vprobepu))/10m
let g_lon = (i(vprobenl) - i(vprobenu))/10m
wrdata core.dat ifd rfd lop lon lod ringcm prim emf idd vt ifhz g_lop g_lon
.endc
.end
