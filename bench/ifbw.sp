IF bandwidth of the downconverter, six small tones converted at once
* Sign: LO, RF and IF are positive when the P net is above the N net. The macro starts
* enabled with its clamp open, and the LO and RF start at zero time. The record carries the
* tone frequencies.
.include ../spice/downconv.spice
.include ports.inc

* Tones at LO + 5, 20, 40, 60, 80 and 100 MHz, -40 dBm available each (emf per side). They all
* sit on the 5 MHz grid, so the last 200 ns of the run holds whole periods of each. The run is
* 300 ns long, because the gate bias is still settling from the LO start. At ss_cold a window
* from 50 ns read the 5 MHz tone 0.06 dB higher than one from 100 ns, and one from 75 ns 0.013 dB.
.param f_lo=5.8e9 tone_emf=4.472m
.param f1=5e6 f2=20e6 f3=40e6 f4=60e6 f5=80e6 f6=100e6 tone_count=6

VDD vdda 0 {vdd}
VDDD vddd 0 {vddd}
REN vddd en_in 1k
RCLAMP clamp_in 0 1k

* LO, 0 dBm trapezoid from 50 ohm
VLO loemf 0 PULSE(-0.5 0.5 0 25p 25p 61.2069p 172.4138p)
Xlo loemf lo_p1 loip loin vlocm lo_port

* six RF tones in series on each side, from 100 ohm differential
VRFP1 rfemfp rfp_a SIN(0 {tone_emf} {f_lo + f1})
VRFP2 rfp_a rfp_b SIN(0 {tone_emf} {f_lo + f2})
VRFP3 rfp_b rfp_c SIN(0 {tone_emf} {f_lo + f3})
VRFP4 rfp_c rfp_d SIN(0 {tone_emf} {f_lo + f4})
VRFP5 rfp_d rfp_e SIN(0 {tone_emf} {f_lo + f5})
VRFP6 rfp_e 0 SIN(0 {tone_emf} {f_lo + f6})
VRFN1 rfemfn rfn_a SIN(0 {-tone_emf} {f_lo + f1})
VRFN2 rfn_a rfn_b SIN(0 {-tone_emf} {f_lo + f2})
VRFN3 rfn_b rfn_c SIN(0 {-tone_emf} {f_lo + f3})
VRFN4 rfn_c rfn_d SIN(0 {-tone_emf} {f_lo + f4})
VRFN5 rfn_d rfn_e SIN(0 {-tone_emf} {f_lo + f5})
VRFN6 rfn_e 0 SIN(0 {-tone_emf} {f_lo + f6})
Xrf rfemfp rfemfn rfp1 rfp2 rfp rfn rf_port

* tone count and frequencies for the record
BTONES tones 0 V={tone_count}
BF1 if1 0 V={f1}
BF2 if2 0 V={f2}
BF3 if3 0 V={f3}
BF4 if4 0 V={f4}
BF5 if5 0 V={f5}
BF6 if6 0 V={f6}
BFLO flo 0 V={f_lo}

Xdut rfp rfn loip loin ifp ifn en_in clamp_in vlocm vdda 0 downconv
Xload ifp ifn 0 if_load

* Resolved to reltol = 1e-3, as in the conversion bench.
.options reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp1) v(rfp2) v(rfemfp) v(rfemfn) v(tones) v(if1) v(if2) v(if3) v(if4) v(if5) v(if6) v(flo)
tran 1n 300n
let ifd = v(ifp) - v(ifn)
let prim = v(rfp1) - v(rfp2)
let emf = v(rfemfp) - v(rfemfn)
let tones = v(tones)
let if1 = v(if1)
let if2 = v(if2)
let if3 = v(if3)
let if4 = v(if4)
let if5 = v(if5)
let if6 = v(if6)
let f_lo = v(flo)
wrdata ifbw.dat ifd prim emf tones if1 if2 if3 if4 if5 if6 f_lo
.endc
.end
