Two tones converted by the Verilog-A model of the ring and TIA
* Sign as in the transistor benches. The model bench writes the model card (mixer_card.spice)
* from the transistor runs at the same corner, links the compiled model into the run folder
* and sets the tones on the .param line below.
.include ../ports.inc
.include mixer_card.spice

.param f_lo=5.8e9 f_low=5.84e9 f_high=5.845e9 tone_emf=25.1m lo_amplitude=1 settle=50n window=200n

* the model's LO is its phase reference, a sine at the switches' control pins
VLOP lop 0 SIN(0 {lo_amplitude/2} {f_lo})
VLON lon 0 SIN(0 {-lo_amplitude/2} {f_lo})

* two RF tones from 100 ohm differential through the RF balun
VRFP1 rfemfp rfmidp SIN(0 {tone_emf} {f_low})
VRFP2 rfmidp 0 SIN(0 {tone_emf} {f_high})
VRFN1 rfemfn rfmidn SIN(0 {-tone_emf} {f_low})
VRFN2 rfmidn 0 SIN(0 {-tone_emf} {f_high})
BFL flow 0 V={f_low}
BFH fhigh 0 V={f_high}
BFLO flo 0 V={f_lo}
BST tstop 0 V={settle + window}
BWIN twindow 0 V={window}
Xrf rfemfp rfemfn rfp1 rfp2 rfp rfn rf_port

NMIX rfp rfn lop lon ifp ifn 0 ringmix_corner
Xload ifp ifn 0 if_load

* The model is small, so it is resolved far below the third-order products.
.options reltol=1e-6

.control
pre_osdi ringmix.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn) v(rfp1) v(rfp2) v(rfemfp) v(rfemfn) v(lop) v(lon) v(flow) v(fhigh) v(flo) v(tstop) v(twindow)
op
let stop_time = v(tstop)
let settle_time = v(tstop) - v(twindow) - 1n
* only the window and 1 ns before it are kept, on a 10 ps grid, which resolves the RF tones to a
* tenth of their period
tran 10p $&stop_time $&settle_time 5p
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
let lod = v(lop) - v(lon)
let prim = v(rfp1) - v(rfp2)
let emf = v(rfemfp) - v(rfemfn)
let f_low = v(flow)
let f_high = v(fhigh)
let f_lo = v(flo)
linearize ifd rfd lod prim emf f_low f_high f_lo
wrdata mixer.dat ifd rfd lod prim emf f_low f_high f_lo
.endc
.end
