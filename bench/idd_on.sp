Enabled supply current of the downconverter with the LO running
* Sign: LO, RF and IF are positive when the P net is above the N net.
.include ../spice/downconv.spice
.include ports.inc

VDD vdda 0 {vdd}
VDDD vddd 0 {vddd}
REN vddd en_in 1k
RCLAMP clamp_in 0 1k

* LO, 0 dBm trapezoid from 50 ohm
VLO loemf 0 PULSE(-0.5 0.5 0 25p 25p 61.2069p 172.4138p)
Xlo loemf lo_p1 loip loin vlocm lo_port

* RF at LO + 40 MHz, -30 dBm available
VRFP rfemfp 0 SIN(0 14.14m 5.84g)
VRFN rfemfn 0 SIN(0 -14.14m 5.84g)
Xrf rfemfp rfemfn rfp1 rfp2 rfp rfn rf_port

Xdut rfp rfn loip loin ifp ifn en_in clamp_in vlocm vdda 0 downconv
Xload ifp ifn 0 if_load

.control
set num_threads=1
save i(vdd)
tran 1p 15n 0 5p
* 29 LO cycles after the baluns settle
meas tran idd_avg AVG i(vdd) FROM=10n TO=15n
let idd_ma = -1e3 * idd_avg
print idd_ma
.endc
.end
