Powered-down supply current of the downconverter
* The macro is held in power-down with its clamp closed and the LO and RF idle.
* The current is taken from a transient, because a failed operating point would
* silently become a transient one.
.include ../spice/downconv.spice
.include ports.inc

VDD vdda 0 {vdd}
VDDD vddd 0 {vddd}
REN en_in 0 1k
RCLAMP vddd clamp_in 1k

* idle sources
Xlo 0 lo_p1 loip loin vlocm lo_port
Xrf 0 0 rfp1 rfp2 rfp rfn rf_port

Xdut rfp rfn loip loin ifp ifn en_in clamp_in vlocm vdda 0 downconv
Xload ifp ifn 0 if_load

.control
set num_threads=1
save i(vdd)
tran 1n 1u
meas tran idd_avg AVG i(vdd) FROM=0.8u TO=1u
let idd_ua = -1e6 * idd_avg
print idd_ua
.endc
.end
