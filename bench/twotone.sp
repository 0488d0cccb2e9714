Two tones at the specification's LO + 40 and LO + 41 MHz converted by the whole downconverter
* Sign: LO, RF and IF are positive when the P net is above the N net. The macro starts enabled
* with its clamp open, and the LO and RF start at zero time. The window is the last 1 us, one
* period of the 1 MHz spacing, read with a rectangular window because the products sit one bin
* from the tones, so the run waits 400 ns for the gate bias to settle first. The deck runs twice,
* at -20 and at -25 dBm available per tone, so that the products show their 3 dB/dB slope.
.include ../spice/downconv.spice
.include ports.inc

* -20 dBm available per tone (emf per side), the level of the model's intercept; the second run is
* at -25 dBm, where the products still stand clear of the run's accuracy
.param f_lo=5.8e9 f_low=5.84e9 f_high=5.841e9 tone_emf=44.72m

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
Xrf rfemfp rfemfn rfp1 rfp2 rfp rfn rf_port

Xdut rfp rfn loip loin ifp ifn en_in clamp_in vlocm vdda 0 downconv
Xload ifp ifn 0 if_load

* Resolved at the sign-off's reltol of 1e-4 with gear (set in bench/twotone.toml). That reads the
* intercept 0.22 dB above reltol 1e-5 at ss_cold and 0.10 dB at ss_hot, so it is not resolved to
* 0.1 dB there; a run at 1e-5 takes about 110 min and 6.5 GB or more a corner. Without
* rshunt the run stopped at ss_cold with "Timestep too small" near 311 ns, at a node of the bias
* block's resistor string.
.options rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp1) v(rfp2) v(rfemfp) v(rfemfn) v(flow) v(fhigh) v(flo)
op
tran 1n 1.4u 0.399u
let ifd = v(ifp) - v(ifn)
let prim = v(rfp1) - v(rfp2)
let emf = v(rfemfp) - v(rfemfn)
let f_low = v(flow)
let f_high = v(fhigh)
let f_lo = v(flo)
wrdata twotone.dat ifd prim emf f_low f_high f_lo

* -25 dBm
alterparam tone_emf=25.15m
reset
tran 1n 1.4u 0.399u
let ifd = v(ifp) - v(ifn)
let prim = v(rfp1) - v(rfp2)
let emf = v(rfemfp) - v(rfemfn)
let f_low = v(flow)
let f_high = v(fhigh)
let f_lo = v(flo)
wrdata twotone_quiet.dat ifd prim emf f_low f_high f_lo
.endc
.end
