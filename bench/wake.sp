Wake-up of the downconverter from power-down with the LO idle
* Enable rises at 30 ns. Figures are taken 1 us after enable and at the instant
* the sequencer opens the clamp, each against the value settled at 3 us. Outputs latched at a
* rail settle too, so the settled IF common mode is also held against VDDA/3.
.include ../spice/downconv.spice
.include ports.inc
.include sequencer.inc

VDD vdda 0 {vdd}
VDDD vddd 0 {vddd}

* 50 MHz clock, enable and reset from the bench, 1 ns edges, through 1 kohm
VCLK clk_src 0 PULSE(0 {vddd} 5n 1n 1n 9n 20n)
RCLK clk_src clk 1k
VEN en_src 0 PULSE(0 {vddd} 30n 1n 1n 10u 20u)
REN en_src en 1k
VRST rst_src 0 PULSE(0 {vddd} 10n 1n 1n 10u 20u)
RRST rst_src rst_n 1k

Xseq rst_n en clk ready clamp_in en_in 0 sequencer

* idle LO and RF sources
Xlo 0 lo_p1 loip loin vlocm lo_port
Xrf 0 0 rfp1 rfp2 rfp rfn rf_port

Xdut rfp rfn loip loin ifp ifn en_in clamp_in vlocm vdda 0 downconv
Xload ifp ifn 0 if_load

.control
set num_threads=1
save v(ifp) v(ifn) i(vdd) v(clamp_in) v(en) v(vddd) v(vdda)
tran 0.2n 3u
let halfd = mean(v(vddd)) / 2
let ifcm = (v(ifp) + v(ifn)) / 2
let idd = -i(vdd)

* settled values over the last 0.5 us
meas tran cm_settled AVG ifcm FROM=2.5u TO=3u
meas tran idd_settled AVG idd FROM=2.5u TO=3u
meas tran vdda_settled AVG v(vdda) FROM=2.5u TO=3u
let settled_cm_error_mv = abs(cm_settled - vdda_settled/3) * 1e3
print settled_cm_error_mv

* clamp release after enable
meas tran enable WHEN v(en)=$&halfd RISE=1
meas tran release WHEN v(clamp_in)=$&halfd FALL=1 FROM=50n
let clamp_release_ns = (release - enable) * 1e9
let release_clocks = (release - enable) / 20n
print clamp_release_ns release_clocks

* 1 us after enable, supply current over the last clock
let sample = enable + 1u
let window = sample - 20n
meas tran cm_sample FIND ifcm AT=$&sample
meas tran idd_sample AVG idd FROM=$&window TO=$&sample
let cm_error_mv = abs(cm_sample - cm_settled) * 1e3
let bias_error_pct = abs(idd_sample - idd_settled) / idd_settled * 100
print cm_error_mv bias_error_pct

* at the instant of release
let before = release - 20n
meas tran cm_release FIND ifcm AT=$&release
meas tran idd_release AVG idd FROM=$&before TO=$&release
let release_cm_error_mv = abs(cm_release - cm_settled) * 1e3
let release_bias_error_pct = abs(idd_release - idd_settled) / idd_settled * 100
print release_cm_error_mv release_bias_error_pct
.endc
.end
