Switch conductance of the drawn ring with the CML LO buffer driving its gates, and of one switch unit
* The model bench puts the corner's header and netlist in front of this deck. A small RF tone at
* LO + 200 MHz drives the RF pins from ideal sources around the ring's DC level, and the IF pins
* sit at that level, as the TIA holds them. The bench sets level to the TIA's output common mode
* (level.sp). The IF current at 200 MHz over the RF amplitude is the fundamental of one switch's
* conductance, and the RF current at the tone is the mean conductance with the RF pins'
* capacitance. The record also carries the gate waveform of each side, from which the model's LO
* is fitted, and holds the last two windows.
.include ../../spice/downconv.spice
.include ../ports.inc
.include ../switch_unit.inc

.param f_lo=5.8e9 f_rf=6.0e9 rf_amplitude=10m settle=85n window=5n level=0.4

* The gate lines settle on gbias through 4 kohm and the coupling caps in about 8 ns, but gbias
* itself creeps up for tens of ns once the LO runs. In runs of this deck to 65 ns at tt and 100 ns
* at ss_cold its mean rose 14 and 23 mV from the first 5 ns to 60 ns, and at ss_cold the mean
* conductance read 17.7 mS over 6 to 11 ns, 21.2 mS over 60 to 65 ns and 21.5 mS over 85 to 90 ns.
* The model bench fails a run whose mean conductance moves more than 0.5% from its second-last
* window to its last.

* reltol 1e-3 reads the conductance and capacitance within 0.3% of 1e-4 at typical, in half the time
.options reltol=1e-3

VDD vdda 0 {vdd}
REN vdda en_in 1k
RCLAMP clamp_in 0 1k

* LO, 0 dBm trapezoid from 50 ohm, started at zero time
VLO loemf 0 PULSE(-0.5 0.5 0 25p 25p 61.2069p 172.4138p)
Xlo loemf lo_p1 loip loin vlocm lo_port

Xctrl en_in clamp_in en enb clamp clampb vdda 0 ctrl
Xbias en enb iblo ib1 ib2 vlocm vdda 0 bias
Xcore rfp rfn ifp ifn loip loin iblo en enb vdda 0 rx_core

VRFP rfp 0 SIN({level} {rf_amplitude/2} {f_rf})
VRFN rfn 0 SIN({level} {-rf_amplitude/2} {f_rf})
VIFP ifp 0 {level}
VIFN ifn 0 {level}
BFRF frf 0 V={f_rf}
BFLO flo 0 V={f_lo}
BST tstop 0 V={settle + window}
BWIN twindow 0 V={window}

* One switch unit with its channel centred on the ring's DC level and 10 mV across it, and a second
* unit whose channel sits 50 mV higher. The gate is swept.
VUG ugate 0 0
VUD udrain 0 {level + 5m}
VUS usource 0 {level - 5m}
XMU udrain ugate usource 0 switch_unit
VHD hdrain 0 {level + 55m}
VHS hsource 0 {level + 45m}
XMH hdrain ugate hsource 0 switch_unit
BVCH vchannel 0 V={level}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vud) i(vhd) v(ugate) v(vchannel)
dc vug 0.2 1.6 10m
let gate = v(ugate)
let channel = v(vchannel)
let conductance = -i(vud) / 10m
let conductance_high = -i(vhd) / 10m
wrdata unit.dat conductance conductance_high channel
destroy all

save i(vrfp) i(vrfn) i(vifp) i(vifn) v(rfp) v(rfn) v(xcore.lop) v(xcore.lon) v(frf) v(flo) v(tstop) v(twindow)
op
let stop_time = v(tstop)
let record_start = v(tstop) - 2 * v(twindow) - 1n
tran 1p $&stop_time $&record_start 5p
let lop = v(xcore.lop)
let lon = v(xcore.lon)
let lod = v(xcore.lop) - v(xcore.lon)
let rfd = v(rfp) - v(rfn)
let rf_current = (i(vrfn) - i(vrfp)) / 2
let if_current = i(vifp) - i(vifn)
let f_rf = v(frf)
let f_lo = v(flo)
let window = v(twindow)
wrdata ring.dat rfd rf_current if_current lod lop lon f_rf f_lo window
.endc
.end
