IF clamp of the downconverter, IF held with the clamp closed against open
* Sign: IF is positive when the P net is above the N net. The macro is enabled with the LO and RF
* idle, and a small-signal current flows into the TIA's INP and out of its INN, as the ring's would.
.include ../spice/downconv.spice
.include ports.inc

VDD vdda 0 {vdd}
VDDD vddd 0 {vddd}
REN vddd en_in 1k
VCLAMP clamp_src 0 0
RCLAMP clamp_src clamp_in 1k

* idle LO and RF sources
Xlo 0 lo_p1 loip loin vlocm lo_port
Xrf 0 0 rfp1 rfp2 rfp rfn rf_port

Xdut rfp rfn loip loin ifp ifn en_in clamp_in vlocm vdda 0 downconv
Xload ifp ifn 0 if_load

* 1 A of small-signal current across the TIA inputs, so IF reads in ohms
IIN xdut.tin xdut.tip DC 0 AC 1

* Without this 10 Gohm to ground at every node, ngspice reaches the operating point at ss_cold
* only through its transient fallback.
.option rshunt=1e10

.control
set num_threads=1
op
let clamp_high = v(vddd)

* clamp open, then closed
ac dec 20 1k 60meg
let open = mag(v(ifp) - v(ifn))
let open_sign = real(v(ifp) - v(ifn))
setplot op1
alter vclamp dc = $&clamp_high
ac dec 20 1k 60meg
let clamped = mag(v(ifp) - v(ifn))

* worst over the IF band, and at the 40 MHz beat
let hold = db(ac1.open / clamped)
meas ac clamp_hold_db MIN hold
meas ac hold_40m_db FIND hold AT=40meg
meas ac open_40m_ohm FIND ac1.open AT=40meg
meas ac clamped_40m_ohm FIND clamped AT=40meg
meas ac open_dc_sign FIND ac1.open_sign AT=1k
let open_if_sign = open_dc_sign / abs(open_dc_sign)
print clamp_hold_db hold_40m_db open_40m_ohm clamped_40m_ohm open_if_sign
.endc
.end
