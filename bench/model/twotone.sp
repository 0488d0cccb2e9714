Two tones converted by the whole downconverter, against which the model's conversion is compared
* Sign: LO, RF and IF are positive when the P net is above the N net. The model bench puts the
* corner's header and netlist in front of this deck. The macro starts enabled with its clamp
* open, and the LO and RF start at zero time. The record carries the tone frequencies.
.include ../../spice/downconv.spice
.include ../ports.inc

* Tones at LO + 40 and LO + 60 MHz, -20 dBm available each (emf per side). The window is the last
* 100 ns, two periods of the 20 MHz grid, and the products at 20 and 80 MHz sit two bins from the
* tones, where a Hann window leaks nothing of a steady tone. The gate bias settles with a time
* constant near 8 ns, so 30 ns is waited first.
.param f_lo=5.8e9 f_low=5.84e9 f_high=5.86e9 tone_emf=44.72m settle=30n window=100n

VDD vdda 0 {vdd}
VDDD vddd 0 {vddd}
REN vddd en_in 1k
RCLAMP clamp_in 0 1k

* LO, 0 dBm trapezoid from 50 ohm
VLO loemf 0 PULSE(-0.5 0.5 0 25p 25p 61.2069p 172.4138p)
Xlo loemf lo_p1 loip loin vlocm lo_port

* two RF tones from 100 ohm differential
VRFP1 rfemfp rfmidp SIN(0 {tone_emf} {f_low})
VRFP2 rfmidp 0 SIN(0 {tone_emf} {f_high})
VRFN1 rfemfn rfmidn SIN(0 {-tone_emf} {f_low})
VRFN2 rfmidn 0 SIN(0 {-tone_emf} {f_high})
BFL flow 0 V={f_low}
BFH fhigh 0 V={f_high}
BFLO flo 0 V={f_lo}
BTE temf 0 V={tone_emf}
BST tstop 0 V={settle + window}
BWIN twindow 0 V={window}
Xrf rfemfp rfemfn rfp1 rfp2 rfp rfn rf_port

Xdut rfp rfn loip loin ifp ifn en_in clamp_in vlocm vdda 0 downconv
Xload ifp ifn 0 if_load

* Resolved to reltol = 1e-4, which reads the gain and the intercept within 0.05 dB of 1e-5 at
* ss_hot. Coarser runs take longer steps, and the piecewise-linear record then loses a few percent
* of the 5.84 GHz primary, so the gain reads high. Steps are held to 17 ps, a tenth of the RF
* period, which the tone measurement needs. rshunt lets ngspice find the operating point at ss_cold.
.options reltol=1e-4 rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn) v(rfp1) v(rfp2) v(rfemfp) v(rfemfn) v(xdut.xcore.lop) v(xdut.xcore.lon)
+ v(flow) v(fhigh) v(flo) v(temf) v(tstop) v(twindow)
op
let stop_time = v(tstop)
let settle_time = v(tstop) - v(twindow) - 1n
tran 1n $&stop_time $&settle_time 17p
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
let lop = v(xdut.xcore.lop)
let lon = v(xdut.xcore.lon)
let lod = lop - lon
let prim = v(rfp1) - v(rfp2)
let emf = v(rfemfp) - v(rfemfn)
let f_low = v(flow)
let f_high = v(fhigh)
let f_lo = v(flo)
let tone_emf = v(temf)
wrdata twotone.dat ifd rfd lod lop lon prim emf f_low f_high f_lo tone_emf
.endc
.end
