Held-phase IF bandwidth of the downconverter
* A short transient of the whole macro with the LO running gives the gate levels, and a second
* copy, placed block by block, holds switches A and B on and C and D off at those levels, with
* the RF balun and source replaced by the 100 ohm commutated source. The levels and the resistor
* across the TIA inputs are chosen as in the noise bench, so that the TIA sees the time-averaged
* ring. bw_mhz is where IF over source EMF falls 3 dB below its 1 MHz value.
.include ../spice/downconv.spice
.include ports.inc
.param rf_emf=0
.include lo_run.inc

* Without this 10 Gohm to ground at every node, ngspice reaches the operating point at ss_cold
* only through its transient fallback. It moves no node by more than 30 uV.
.option rshunt=1e10

VDD vdda 0 {vdd}
VDDD vddd 0 {vddd}
REN vddd en_in 1k
RCLAMP clamp_in 0 1k

* held copy, with the LO buffer's mirror diode in place of the buffer
VGON gate_on 0 {vdd}
VGOFF gate_off 0 0
RGP gate_on held_lop 50
RGN gate_off held_lon 50
Xhctrl en_in clamp_in held_en held_enb held_clamp held_clampb vdda 0 ctrl
Xhbias held_en held_enb held_iblo held_ib1 held_ib2 held_vlocm vdda 0 bias
XMHDIODE held_iblo held_iblo 0 0 sg13_lv_nmos w=8u l=0.3u ng=2
Xhring held_rfp held_rfn held_tip held_tin held_lop held_lon 0 ring
Xhtia held_tip held_tin held_ifp held_ifn held_ib1 held_ib2 held_en held_enb held_clamp vdda 0 tia
Xhload held_ifp held_ifn 0 if_load
ROVERLAP held_tip held_tin 1e12

* source EMF in series with the commutated-equivalent resistor
VSRC emf held_rfn dc 0 ac 1
XRS emf held_rfp 0 rppd w=8u l=2.8u b=0
RFLP held_rfp 0 1g
RFLN held_rfn 0 1g

.control
set num_threads=1
save v(xdut.xcore.lop) v(xdut.xcore.lon) v(ring_level) v(vtg)
+ i(vprobepu) i(vprobepl) i(vprobenu) i(vprobenl)

* LO run, 15 ns to settle and 145 LO cycles to measure, with reltol as in the noise bench
option reltol=3e-4
tran 1n 40n
option reltol=1e-4

* gate levels and switch conductance, each probe a quarter of a switch
let flo = 1/172.4138p
let span = 25n
let lop = v(xdut.xcore.lop)
let lon = v(xdut.xcore.lon)
let gpos = 4*(i(vprobepl) - i(vprobepu))/10m
let gneg = 4*(i(vprobenl) - i(vprobenu))/10m
let gsum = gpos + gneg
let gdiff_cos = (gpos - gneg)*cos(2*pi*flo*time)
let gdiff_sin = (gpos - gneg)*sin(2*pi*flo*time)
let vt = v(vtg) - v(ring_level)
let overlap = (lop gt (v(ring_level) + vt))*(lon gt (v(ring_level) + vt))
meas tran peak_p max lop from=15n to=40n
meas tran peak_n max lon from=15n to=40n
meas tran trough_p min lop from=15n to=40n
meas tran trough_n min lon from=15n to=40n
meas tran g_off_p min gpos from=15n to=40n
meas tran g_off_n min gneg from=15n to=40n
meas tran g_mean avg gsum from=15n to=40n
meas tran g_cos integ gdiff_cos from=15n to=40n
meas tran g_sin integ gdiff_sin from=15n to=40n
meas tran overlap_fraction avg overlap from=15n to=40n

* on level and overlap resistor
let g_fundamental = 2*sqrt(g_cos^2 + g_sin^2)/span
let g_off = (g_off_p + g_off_n)/2
let g_on = pi/4*g_fundamental + g_off
meas tran on_p find lop when gpos=$&g_on cross=last from=15n to=40n
meas tran on_n find lon when gneg=$&g_on cross=last from=15n to=40n
let gate_peak = (peak_p + peak_n)/2
let gate_on = (on_p + on_n)/2
let gate_trough = (trough_p + trough_n)/2
let g_overlap = g_mean - g_on - g_off
let r_overlap = 1e12
if g_overlap > 0
  let r_overlap = 2/g_overlap
end
print gate_peak gate_on gate_trough overlap_fraction g_on g_off g_mean g_overlap r_overlap

* held copy at those levels
alter vgon dc = $&gate_on
alter vgoff dc = $&gate_trough
alter roverlap = $&r_overlap
save v(held_ifp) v(held_ifn)
op
ac dec 50 1meg 2g
let gain_db = db(v(held_ifp,held_ifn))
meas ac gain_low_db find gain_db at=1meg
meas ac gain_peak_db max gain_db
let gain_cut = gain_low_db - 3
meas ac f3db when gain_db=gain_cut fall=1
let bw_mhz = f3db/1e6
let peaking_db = gain_peak_db - gain_low_db
print bw_mhz peaking_db
.endc
.end
