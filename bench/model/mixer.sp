Two tones converted by the Verilog-A model of the ring and TIA
* Sign as in the transistor benches. The model bench writes the model card (mixer_card.spice)
* from the block runs at the same corner, links the compiled model into the run folder and sets
* the tones on the .param line below. The record is resampled on a grid of its own. The gain is
* read against the 5.84 GHz primary, and a piecewise-linear record on a 10 ps grid loses 1.4% of
* it, so the steps and the grid are 2 ps.
.include ../ports.inc
.include mixer_card.spice

.param f_lo=5.8e9 f_low=5.84e9 f_high=5.845e9 tone_emf=25.1m gate_mean=0.9 gate_amplitude=0.4 settle=50n window=200n step=2p grid=2p

* The model's LO is its phase reference: a sine on each switch gate, whose mean and amplitude give
* the switches the conductance that the CML's gate waveform gives the transistors.
VLOP lop 0 SIN({gate_mean} {gate_amplitude} {f_lo})
VLON lon 0 SIN({gate_mean} {-gate_amplitude} {f_lo})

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
BSTEP tstep 0 V={step}
BGRID tgrid 0 V={grid}
BTE temf 0 V={tone_emf}
Xrf rfemfp rfemfn rfp1 rfp2 rfp rfn rf_port

NMIX rfp rfn lop lon ifp ifn 0 ringmix_corner
Xload ifp ifn 0 if_load

* resolved as in intercept.sp
.options method=trap reltol=1e-4

.control
pre_osdi ringmix.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn) v(rfp1) v(rfp2) v(rfemfp) v(rfemfn) v(lop) v(lon) v(flow) v(fhigh) v(flo) v(tstop) v(twindow) v(tstep)
+ v(tgrid) v(temf)
op
let stop_time = v(tstop)
let settle_time = v(tstop) - v(twindow) - 1n
let max_step = v(tstep)
let grid_step = v(tgrid)
* only the window and 1 ns before it are kept
tran $&grid_step $&stop_time $&settle_time $&max_step
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
let lod = v(lop) - v(lon)
let prim = v(rfp1) - v(rfp2)
let emf = v(rfemfp) - v(rfemfn)
let f_low = v(flow)
let f_high = v(fhigh)
let f_lo = v(flo)
let tone_emf = v(temf)
linearize ifd rfd lod prim emf f_low f_high f_lo tone_emf
wrdata mixer.dat ifd rfd lod prim emf f_low f_high f_lo tone_emf
.endc
.end
