Conversion of a 5.8 GHz FMCW chirp return by the whole downconverter
* Sign: LO, RF and IF are positive when the P net is above the N net.
* The LO falls 150 MHz in 300 ns and the return is the LO delayed by 80 ns,
* so the RF sits 40 MHz above the LO and the beat is 5e14 times delay.
* The macro starts enabled with its clamp open.
.include ../spice/downconv.spice
.include ports.inc

VDD vdda 0 {vdd}
VDDD vddd 0 {vddd}
REN vddd en_in 1k
RCLAMP clamp_in 0 1k

* chirped LO, 0 dBm from 50 ohm, tanh-shaped edges (start 5.875 GHz, 5e14 0.5 MHz/ns)
BLO loemf 0 V = 0.5 * tanh(3 * sin(6.283185307 * (5.875e9 * time - 0.5 * 5e14 * time * time))) / tanh(3)
Xlo loemf lo_p1 loip loin vlocm lo_port

* return delayed by 80 ns, -30 dBm available from 100 ohm differential
BRFP rfemfp 0 V = 14.14m * tanh(3 * sin(6.283185307 * (5.875e9 * (time - 80e-9) - 0.5 * 5e14 * (time - 80e-9) * (time - 80e-9)))) / tanh(3)
BRFN rfemfn 0 V = -14.14m * tanh(3 * sin(6.283185307 * (5.875e9 * (time - 80e-9) - 0.5 * 5e14 * (time - 80e-9) * (time - 80e-9)))) / tanh(3)
Xrf rfemfp rfemfn rfp1 rfp2 rfp rfn rf_port

Xdut rfp rfn loip loin ifp ifn en_in clamp_in vlocm vdda 0 downconv

* Resolved to reltol = 1e-3, as in the conversion bench. Against 1e-4 the beat error moved from
* 0.126% to 0.124% and the phase by 0.1 deg at typical, in half the run time.
.options reltol=1e-3
Xload ifp ifn 0 if_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.xcore.lop) v(xdut.xcore.lon)
tran 1p 300n 0 5p
let timepoints = length(time)
print timepoints
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
let lod = v(xdut.xcore.lop) - v(xdut.xcore.lon)
wrdata chirp.dat ifd rfd lod
.endc
.end
