DC level of the ring, the TIA's output common mode, which reaches the ring through the feedback resistors
* The model bench puts the corner's header and netlist in front of this deck. The TIA with its own
* bias and IF load, and a resistor near the ring's mean resistance across its inputs, rests at its
* operating point. A few nanoseconds of transient carry that point into a record.
.include ../../spice/downconv.spice
.include ../ports.inc

.options rshunt=1e10 gminsteps=0

VDD vdda 0 {vdd}
REN vdda en_in 1k
RCLAMP clamp_in 0 1k

Xctrl en_in clamp_in en enb clamp clampb vdda 0 ctrl
Xbias en enb iblo ib1 ib2 vlocm vdda 0 bias
XMDIODE iblo iblo 0 0 sg13_lv_nmos w=8u l=0.3u ng=2   $ the LO buffer's mirror diode
Xtia inp inn ifp ifn ib1 ib2 en enb clamp vdda 0 tia
Xload ifp ifn 0 if_load
RRING inp inn 70

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn)
op
tran 0.5n 3n
let level = (v(ifp) + v(ifn)) / 2
wrdata level.dat level
.endc
.end
