Held-phase noise of the downconverter, DSB noise figure estimate
* ngspice has no periodic noise analysis, so nf_dsb_db is an estimate. A short transient of the
* whole macro with the LO running comes first. A second copy, placed block by block, then holds
* switches A and B on and C and D off at gate levels taken from that transient, with the RF balun
* and its 100 ohm source replaced by the commutated source (a resistor commutated by +-1 is the
* same resistor at IF). .noise on that copy gives F_held, and F_dsb = F_held * pi^2/8, since 8/pi^2
* of a broadband source's folded noise comes from the two sidebands of the fundamental.
*
* The TIA cannot follow 2fLO, so it sees the ring as two time averages: the signal conductance
* (pi/4 times the fundamental of gA - gC, which a held pair carries as g_on - g_off) and the load
* across its inputs (the mean of gA + gC). The off gates are held at the trough of the real gate
* waveform, and the on gates where a switch conducts g_off plus pi/4 of that fundamental. The
* mean conductance left over comes from all four switches conducting around each LO crossing,
* so a resistor across the TIA inputs carries it, with its thermal noise.
*
* held_gain_db is the held AC gain from the ring's RF pins to the IF, times 2/pi. The transient
* also converts an RF tone at LO + 40 MHz, and held_gain_gap_db compares the two over one IF period.
.include ../spice/downconv.spice
.include ports.inc
.param rf_emf=14.14m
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

* resistance and temperature of the source, read back for the thermal-noise check
ICHK 0 rchk 1m
XRCHK rchk 0 0 rppd w=8u l=2.8u b=0
BTK tk 0 V=temper+273.15

.control
set num_threads=1
save v(xdut.xcore.lop) v(xdut.xcore.lon) v(ring_level) v(vtg) v(ifp) v(ifn) v(rfp) v(rfn) v(rfp1) v(rfp2)
+ i(vprobepu) i(vprobepl) i(vprobenu) i(vprobenl)

* LO run, 15 ns to settle and one IF period (145 LO cycles) to measure
* reltol = 3e-4 moved no figure by more than 0.03 dB against 1e-4 at ss_cold, in half the time.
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

* conversion at the ring and at the balun primary over the same period
let fif = 40meg
let frf = 5.84g
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
let prim = v(rfp1) - v(rfp2)
let if_cos = ifd*cos(2*pi*fif*time)
let if_sin = ifd*sin(2*pi*fif*time)
let ring_cos = rfd*cos(2*pi*frf*time)
let ring_sin = rfd*sin(2*pi*frf*time)
let prim_cos = prim*cos(2*pi*frf*time)
let prim_sin = prim*sin(2*pi*frf*time)
meas tran if_c integ if_cos from=15n to=40n
meas tran if_s integ if_sin from=15n to=40n
meas tran ring_c integ ring_cos from=15n to=40n
meas tran ring_s integ ring_sin from=15n to=40n
meas tran prim_c integ prim_cos from=15n to=40n
meas tran prim_s integ prim_sin from=15n to=40n
let conv_ring_db = db(sqrt(if_c^2 + if_s^2)/sqrt(ring_c^2 + ring_s^2))
let conv_primary_db = db(sqrt(if_c^2 + if_s^2)/sqrt(prim_c^2 + prim_s^2))
print conv_ring_db conv_primary_db

* held copy at those levels
alter vgon dc = $&gate_on
alter vgoff dc = $&gate_trough
alter roverlap = $&r_overlap
save all
op
let rsrc = v(rchk)/1m
let tkelvin = v(tk)

ac lin 1 40meg 40meg
let ring_gain = mag(v(held_ifp,held_ifn)/v(held_rfp,held_rfn))
let emf_gain = mag(v(held_ifp,held_ifn))
let held_gain_db = db(2/pi*ring_gain)
let held_gain_emf_db = db(2/pi*emf_gain)
let held_gain_gap_db = abs(held_gain_db - tran1.conv_ring_db)
print held_gain_db held_gain_emf_db held_gain_gap_db

* spot noise at 40 MHz, the middle of three points
noise v(held_ifp,held_ifn) VSRC lin 3 39meg 41meg 1
setplot noise1
let out_total = onoise_spectrum[1]
let out_source = onoise_n.xrs.nr1[1]

* The source rppd must show 4kTR at the output; an r3_cmc without noise would read zero
* here and leave nf_dsb_db undefined.
let out_expected = sqrt(4*1.380649e-23*op1.tkelvin*op1.rsrc)*ac1.emf_gain
let source_noise_ratio = out_source/out_expected
let nf_held_db = 10*log10((out_total/out_source)^2)
if source_noise_ratio > 0.8
  if source_noise_ratio < 1.25
    let nf_dsb_db = nf_held_db + 10*log10(pi^2/8)
  end
end
print op1.rsrc source_noise_ratio nf_held_db nf_dsb_db
.endc
.end
