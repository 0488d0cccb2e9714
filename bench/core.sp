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

* Conductance probe: one switch unit, its gate swept in DC after the transient, with drain and
* source 5 mV either side of the ring's level over the window. A probe on the running gate lines
* would read the channel as the small difference of two large gate displacement currents, which
* the solver's error swamps once the switches turn off.
.include switch_unit.inc
VPROBELEVEL probe_level 0 {vdd/3}
VPROBEGATE probe_gate probe_level 0
VPROBEDRAIN probe_drain probe_level 5m
VPROBESOURCE probe_level probe_source 5m
XMPROBE probe_drain probe_gate probe_source 0 switch_unit

* Resolved to reltol = 1e-3, as in the conversion bench.
.options reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn) v(rfp1) v(rfp2) v(rfemfp) v(rfemfn) v(xdut.xcore.lop) v(xdut.xcore.lon)
+ v(xdut.tip) v(xdut.tin) i(vdd) i(vprobedrain) v(probe_level) v(probe_gate) v(vtg) v(vts) v(ifhz)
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
wrdata core.dat ifd rfd lop lon lod ringcm prim emf idd vt ifhz

* probe unit's conductance against its gate, in 1 mV steps from 0.8 V below the ring's level over
* the window to 1.4 V above it
let level_to = time[length(time) - 1]
meas tran probe_level_v AVG ringcm FROM=50n TO=$&level_to
alter vprobelevel dc = $&probe_level_v
dc vprobegate -0.8 1.4 1m
let height = v(probe_gate) - v(probe_level)
let conductance = -i(vprobedrain) / 10m
let level = v(probe_level)
setscale height
wrdata core_probe.dat conductance level
.endc
.end
