LO-to-RF isolation of the downconverter at the RF source
* Sign: LO, RF and IF are positive when the P net is above the N net.
* The macro starts enabled with its clamp open, and the RF source is idle.
.include ../spice/downconv.spice
.include ports.inc

* Without this 10 Gohm to ground at every node, ngspice reaches the operating point at ss_cold
* only through its transient fallback. It moves no node by more than 30 uV.
.option rshunt=1e10

* supplies and static control through real source resistance
VDD vdda 0 {vdd}
VDDD vddd 0 {vddd}
REN vddd en_in 1k
RCLAMP clamp_in 0 1k

* LO, 0 dBm trapezoid from 50 ohm
VLO loemf 0 PULSE(-0.5 0.5 0 25p 25p 61.2069p 172.4138p)
Xlo loemf lo_p1 loip loin vlocm lo_port

* idle 100 ohm RF source
Xrf 0 0 rfp1 rfp2 rfp rfn rf_port

Xdut rfp rfn loip loin ifp ifn en_in clamp_in vlocm vdda 0 downconv
Xload ifp ifn 0 if_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(loemf) v(rfp1) v(rfp2) v(ifp) v(ifn)
tran 1p 15n 0 5p
let loemf = v(loemf)
let rfp1 = v(rfp1)
let rfp2 = v(rfp2)
let ifd = v(ifp) - v(ifn)
wrdata iso.dat loemf rfp1 rfp2 ifd
.endc
.end
