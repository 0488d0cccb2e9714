Switch conductance of the drawn ring with the CML LO buffer driving its gates
* The model bench puts the corner's header and netlist in front of this deck. A small RF tone at
* LO + 40 MHz drives the RF pins from ideal sources around the ring's DC level, and the IF pins
* sit at that level, as the TIA holds them. The IF current at 40 MHz over the RF amplitude is the
* fundamental of one switch's conductance, and the RF current at the tone is the mean conductance
* with the RF pins' capacitance.
.include ../../spice/downconv.spice
.include ../ports.inc

.param f_lo=5.8e9 f_rf=5.84e9 rf_amplitude=10m

VDD vdda 0 {vdd}
REN vdda en_in 1k
RCLAMP clamp_in 0 1k

* LO, 0 dBm trapezoid from 50 ohm, started at zero time
VLO loemf 0 PULSE(-0.5 0.5 0 25p 25p 61.2069p 172.4138p)
Xlo loemf lo_p1 loip loin vlocm lo_port

Xctrl en_in clamp_in en enb clamp clampb vdda 0 ctrl
Xbias en enb iblo ib1 ib2 vlocm vdda 0 bias
Xcore rfp rfn ifp ifn loip loin iblo en enb vdda 0 rx_core

VRFP rfp 0 SIN({vdd/3} {rf_amplitude/2} {f_rf})
VRFN rfn 0 SIN({vdd/3} {-rf_amplitude/2} {f_rf})
VIFP ifp 0 {vdd/3}
VIFN ifn 0 {vdd/3}
BFRF frf 0 V={f_rf}
BFLO flo 0 V={f_lo}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vrfp) i(vrfn) i(vifp) i(vifn) v(rfp) v(rfn) v(xcore.lop) v(xcore.lon) v(frf) v(flo)
tran 1p 40n 0 5p
let lod = v(xcore.lop) - v(xcore.lon)
let rfd = v(rfp) - v(rfn)
let rf_current = (i(vrfn) - i(vrfp)) / 2
let if_current = i(vifp) - i(vifn)
let f_rf = v(frf)
let f_lo = v(flo)
wrdata ring.dat rfd rf_current if_current lod f_rf f_lo
.endc
.end
