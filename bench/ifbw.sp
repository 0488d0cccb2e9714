Held-phase IF bandwidth of the downconverter
* Switches A and B held on, the RF balun and source replaced by the 100 ohm commutated source;
* bw_mhz is where IF over source EMF falls 3 dB below its 1 MHz value.
.include ../spice/downconv.spice
.include ports.inc

VDD vdda 0 {vdd}
VDDD vddd 0 {vddd}
REN vddd en_in 1k
RCLAMP clamp_in 0 1k
VLOP lohi 0 {0.7*vdd+0.3}
VLON lolo 0 {0.7*vdd-0.3}
VGON gon 0 {vdd}
VGOFF goff 0 0

* The LO buffer reaches the switch gates through coupling caps, so its inputs cannot hold a
* phase: the top level is placed block by block, with the ring's gates driven from the bench,
* on at VDDA (near the peak of the coupled LO) and off at VSS.
RLOP lohi loip 50
RLON lolo loin 50
RGP gon lop 50
RGN goff lon 50
Xctrl en_in clamp_in en enb clamp clampb vdda 0 ctrl
Xbias en enb iblo ib1 ib2 vlocm vdda 0 bias
Xbuf loip loin cmlp cmln iblo en enb vdda 0 lobuf
Xring rfp rfn tip tin lop lon 0 ring
Xtia tip tin ifp ifn ib1 ib2 en enb clamp vdda 0 tia
Xload ifp ifn 0 if_load

* source EMF in series with the commutated-equivalent resistor
VSRC emf rfn dc 0 ac 1
XRS emf rfp 0 rppd w=8u l=2.8u b=0
RFLP rfp 0 1g
RFLN rfn 0 1g

.control
set num_threads=1
save v(ifp) v(ifn)
op
ac dec 50 1meg 2g
let gain_db = db(v(ifp,ifn))
meas ac gain_low_db find gain_db at=1meg
meas ac gain_peak_db max gain_db
let gain_cut = gain_low_db - 3
meas ac f3db when gain_db=gain_cut fall=1
let bw_mhz = f3db/1e6
let peaking_db = gain_peak_db - gain_low_db
print bw_mhz peaking_db
.endc
.end
