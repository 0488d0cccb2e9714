Two tones at the specification's LO + 40 and LO + 41 MHz converted by the Verilog-A model at two levels
* The model bench writes the model card (mixer_card.spice) and sets the .param line. Two copies of
* the model share the LO, one at tone_emf and one at quiet_emf per tone, so that one run gives
* the intercept and the slope of the products. Only the IF outputs are read, so the record is
* resampled on a 200 ps grid.
.include ../ports.inc
.include mixer_card.spice

.param f_lo=5.8e9 f_low=5.84e9 f_high=5.841e9 tone_emf=44.72m quiet_emf=25.15m gate_mean=0.9 gate_amplitude=0.4 settle=50n window=1u step=6p

* LO as in mixer.sp
VLOP lop 0 SIN({gate_mean} {gate_amplitude} {f_lo})
VLON lon 0 SIN({gate_mean} {-gate_amplitude} {f_lo})

VRFP1 rfemfp rfmidp SIN(0 {tone_emf} {f_low})
VRFP2 rfmidp 0 SIN(0 {tone_emf} {f_high})
VRFN1 rfemfn rfmidn SIN(0 {-tone_emf} {f_low})
VRFN2 rfmidn 0 SIN(0 {-tone_emf} {f_high})
Xrf rfemfp rfemfn rfp1 rfp2 rfp rfn rf_port
NMIX rfp rfn lop lon ifp ifn 0 ringmix_corner
Xload ifp ifn 0 if_load

* the quiet copy
VQFP1 qemfp qmidp SIN(0 {quiet_emf} {f_low})
VQFP2 qmidp 0 SIN(0 {quiet_emf} {f_high})
VQFN1 qemfn qmidn SIN(0 {-quiet_emf} {f_low})
VQFN2 qmidn 0 SIN(0 {-quiet_emf} {f_high})
Xqrf qemfp qemfn qrfp1 qrfp2 qrfp qrfn rf_port
NQMIX qrfp qrfn lop lon qifp qifn 0 ringmix_corner
Xqload qifp qifn 0 if_load

BFL flow 0 V={f_low}
BFH fhigh 0 V={f_high}
BFLO flo 0 V={f_lo}
BTE temf 0 V={tone_emf}
BQE qemf 0 V={quiet_emf}
BST tstop 0 V={settle + window}
BWIN twindow 0 V={window}
BSTEP tstep 0 V={step}

* Trapezoidal at reltol 1e-4 with steps of 6 ps or less. At typical this read the intercepts within
* 0.05 dB (-20 dBm) and 0.15 dB (-25 dBm) of gear at reltol 1e-6, in an eighth of the time; with
* 10 ps steps it read 0.6 dB low.
.options method=trap reltol=1e-4

.control
pre_osdi ringmix.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(qifp) v(qifn) v(flow) v(fhigh) v(flo) v(temf) v(qemf) v(tstop) v(twindow) v(tstep)
op
let stop_time = v(tstop)
let settle_time = v(tstop) - v(twindow) - 1n
let max_step = v(tstep)
tran 200p $&stop_time $&settle_time $&max_step
let ifd = v(ifp) - v(ifn)
let quiet_ifd = v(qifp) - v(qifn)
let f_low = v(flow)
let f_high = v(fhigh)
let f_lo = v(flo)
let tone_emf = v(temf)
let quiet_emf = v(qemf)
linearize ifd quiet_ifd f_low f_high f_lo tone_emf quiet_emf
wrdata intercept.dat ifd quiet_ifd f_low f_high f_lo tone_emf quiet_emf
.endc
.end
