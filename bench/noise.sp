Held-phase noise of the downconverter, DSB noise figure estimate
* ngspice has no periodic noise analysis, so nf_dsb_db is an estimate. A short transient of the
* whole macro with the LO running comes first. A second copy, placed block by block, then holds
* switches A and B on and C and D off at gate levels taken from that transient, with the RF balun
* and its 100 ohm source replaced by a resistor that gives the TIA the same source impedance.
* .noise on that copy gives the output noise, and nf_dsb_db refers it to the noise of the 100 ohm
* RF source at 290 K in the two signal sidebands, carried by the conversion gain measured in the
* transient, so the commutation factor is the simulated one rather than the ideal pi^2/8.
*
* The TIA cannot follow 2fLO, so it sees the ring as two time averages: the signal conductance
* (pi/4 times the fundamental of gA - gC, which a held pair carries as g_on - g_off) and the load
* across its inputs (the mean of gA + gC). The off gates are held at the trough of the real gate
* waveform, and the on gates where a switch conducts g_off plus pi/4 of that fundamental. The
* mean conductance left over comes from all four switches conducting around each LO crossing,
* so a resistor across the TIA inputs carries it, with its thermal noise.
*
* The held source is not 100 ohm. The running ring shows the TIA a lower impedance at 40 MHz
* than a held pair into 100 ohm, so the transient measures it with a test current at the ring's
* IF pins, and the held source resistor is set so that the held ring and overlap resistor show
* the TIA that impedance.
*
* The transient converts an RF tone at LO + 40 MHz over one IF period with the test current off,
* runs the test current over a second IF period, and adds a 3 mV sine in VSENSEP, in series with
* the TIA's positive input, over a third. Everything lands on 40 MHz, so each later period has the
* phasors of the one before it taken out. The held gain from the ring's RF pins is times 2/pi
* against the conversion (held_gain_gap_db). The noise estimate rests on the OTA's noise gain, so
* the gain from the VSENSEP sine to the IF output is compared with the same gain of the held copy
* (noise_gain_gap_db). A gain from the ring's open-circuit IF EMF would agree by construction,
* because the held source is solved for the ring's impedance.
.include ../spice/downconv.spice
.include ports.inc
.param rf_emf=14.14m
.param test_emf=4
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
Xhring held_rfp held_rfn held_rip held_rin held_lop held_lon 0 ring
ROVERLAP held_rip held_rin 1e12
VHSENSEP held_rip held_tip dc 0 ac 0
VHSENSEN held_rin held_tin 0
Xhtia held_tip held_tin held_ifp held_ifn held_ib1 held_ib2 held_en held_enb held_clamp vdda 0 tia
Xhload held_ifp held_ifn 0 if_load
IHTEST held_tin held_tip dc 0 ac 0

* source EMF in series with the commutated-equivalent resistor, a 100 ohm unit whose m is altered
VSRC emf held_rfn dc 0 ac 1
XRS emf held_rfp 0 rppd w=8u l=2.8u b=0
RFLP held_rfp 0 1g
RFLN held_rfn 0 1g

* RF source and balun alone, for their open-circuit EMF at the ring's RF pins
VTHEV thev_emf 0 dc 0 ac 0
Xthev thev_emf 0 thev_p1 thev_p2 thev_rfp thev_rfn rf_port

* IF test current for the source impedance, 0.4 mA from 40 ns through 10 kohm
VTEST test_emfp test_emfn dc 0 SIN(0 {test_emf} 40meg 40n)
XRTP test_emfp if_testp 0 rppd w=1u l=19.2u b=0
XRTN if_testn test_emfn 0 rppd w=1u l=19.2u b=0

* resistance and temperature of the source, read back for the thermal-noise check
ICHK 0 rchk dc 1m ac 1m
XRCHK rchk 0 0 rppd w=8u l=2.8u b=0
BTK tk 0 V=temper+273.15

.control
set num_threads=1
save v(xdut.xcore.lop) v(xdut.xcore.lon) v(ring_level) v(vtg) v(ifp) v(ifn) v(rfp) v(rfn) v(rfp1) v(rfp2)
+ v(rfemfp) v(rfemfn) v(xdut.tip) v(xdut.tin) i(v.xdut.vsensep) i(v.xdut.vsensen)
+ i(vprobepu) i(vprobepl) i(vprobenu) i(vprobenl) v(if_testp)

* LO run, 15 ns to settle, one IF period (145 LO cycles) of conversion, 5 ns for the test current
* to settle, one IF period of conversion and test current, 10 ns for the sense sine to settle and
* one IF period of all three
* After 5 ns the running noise gain read 0.14 dB high at ss_cold; after 10, 15 and 25 ns it
* agreed within 0.06 dB.
* reltol = 3e-4 moved no figure by more than 0.03 dB against 1e-4 at ss_cold, in half the time.
alter @v.xdut.vsensep[sin] = [ 0 3m 40meg 70n ]
option reltol=3e-4
tran 1n 105n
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

* conversion at the ring, the balun primary and the source EMF over the same period
let fif = 40meg
let frf = 5.84g
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
let prim = v(rfp1) - v(rfp2)
let emfd = v(rfemfp) - v(rfemfn)
let if_cos = ifd*cos(2*pi*fif*time)
let if_sin = ifd*sin(2*pi*fif*time)
let ring_cos = rfd*cos(2*pi*frf*time)
let ring_sin = rfd*sin(2*pi*frf*time)
let prim_cos = prim*cos(2*pi*frf*time)
let prim_sin = prim*sin(2*pi*frf*time)
let emf_cos = emfd*cos(2*pi*frf*time)
let emf_sin = emfd*sin(2*pi*frf*time)
meas tran if_c integ if_cos from=15n to=40n
meas tran if_s integ if_sin from=15n to=40n
meas tran ring_c integ ring_cos from=15n to=40n
meas tran ring_s integ ring_sin from=15n to=40n
meas tran prim_c integ prim_cos from=15n to=40n
meas tran prim_s integ prim_sin from=15n to=40n
meas tran emf_c integ emf_cos from=15n to=40n
meas tran emf_s integ emf_sin from=15n to=40n
let conv_ring_db = db(sqrt(if_c^2 + if_s^2)/sqrt(ring_c^2 + ring_s^2))
let conv_primary_db = db(sqrt(if_c^2 + if_s^2)/sqrt(prim_c^2 + prim_s^2))
let conv_emf_db = db(sqrt(if_c^2 + if_s^2)/sqrt(emf_c^2 + emf_s^2))
print conv_ring_db conv_primary_db conv_emf_db

* source impedance at the ring's IF pins, voltage and current into the ring over both periods
* The conversion lands on 40 MHz too, so the first period's phasors are taken from the second's.
* The impedance still settles in the first period (at ss_cold 89 ohm over 15 to 40 ns against
* 80 ohm over 45 to 70 ns, both with the RF idle), so the second is the one to read.
let tipd = v(xdut.tip) - v(xdut.tin)
let iring = (i(v.xdut.vsensen) - i(v.xdut.vsensep))/2
let tip_cos = tipd*cos(2*pi*fif*time)
let tip_sin = tipd*sin(2*pi*fif*time)
let iring_cos = iring*cos(2*pi*fif*time)
let iring_sin = iring*sin(2*pi*fif*time)
meas tran tip_c1 integ tip_cos from=15n to=40n
meas tran tip_s1 integ tip_sin from=15n to=40n
meas tran iring_c1 integ iring_cos from=15n to=40n
meas tran iring_s1 integ iring_sin from=15n to=40n
meas tran tip_c2 integ tip_cos from=45n to=70n
meas tran tip_s2 integ tip_sin from=45n to=70n
meas tran iring_c2 integ iring_cos from=45n to=70n
meas tran iring_s2 integ iring_sin from=45n to=70n
let v_test = (tip_c2 - tip_c1) - j(tip_s2 - tip_s1)
let i_test = (iring_c2 - iring_c1) - j(iring_s2 - iring_s1)
let z_ring = v_test/i_test
let ring_if_z_re_ohm = real(z_ring)
let ring_if_z_im_ohm = imag(z_ring)
let i_test_ring_ua = 2e6*mag(i_test)/span
print ring_if_z_re_ohm ring_if_z_im_ohm i_test_ring_ua

* open-circuit IF EMF of the running ring over the conversion period, and its short-circuit current
* iring flows into the ring, so the current out of it into the TIA is -iring.
let v_pins = tip_c1 - j(tip_s1)
let i_out = -(iring_c1 - j(iring_s1))
let v_oc = v_pins + z_ring*i_out
let i_sc = v_oc/z_ring
let emf_amplitude = sqrt(emf_c^2 + emf_s^2)
let ring_if_emf_vs_source_db = db(mag(v_oc)/emf_amplitude)
let voc_mv = 2e3*mag(v_oc)/span
let isc_ua = 2e6*mag(i_sc)/span
let isc_per_emf_ms = 1e3*mag(i_sc)/emf_amplitude
print ring_if_emf_vs_source_db voc_mv isc_ua isc_per_emf_ms

* running ring's noise gain, from the sense sine to the IF output over the third period
let sensed = v(xdut.tip) - v(if_testp)
let sensed_cos = sensed*cos(2*pi*fif*time)
let sensed_sin = sensed*sin(2*pi*fif*time)
meas tran if_c2 integ if_cos from=45n to=70n
meas tran if_s2 integ if_sin from=45n to=70n
meas tran if_c3 integ if_cos from=80n to=105n
meas tran if_s3 integ if_sin from=80n to=105n
meas tran sensed_c integ sensed_cos from=80n to=105n
meas tran sensed_s integ sensed_sin from=80n to=105n
let noise_gain_ring = ((if_c3 - if_c2) - j(if_s3 - if_s2))/(sensed_c - j(sensed_s))
let noise_gain_ring_db = db(mag(noise_gain_ring))
let sensed_mv = 2e3*sqrt(sensed_c^2 + sensed_s^2)/span
print noise_gain_ring_db sensed_mv

* IF amplitudes of the conversion, the test current and the sense sine, to show that the sense
* stays small beside the signals that the TIA already carries
let if_conv_mv = 2e3*sqrt(if_c^2 + if_s^2)/span
let if_test_mv = 2e3*sqrt((if_c2 - if_c)^2 + (if_s2 - if_s)^2)/span
let if_sense_mv = 2e3*sqrt((if_c3 - if_c2)^2 + (if_s3 - if_s2)^2)/span
print if_conv_mv if_test_mv if_sense_mv

* held copy at those levels
alter vgon dc = $&gate_on
alter vgoff dc = $&gate_trough
alter roverlap = $&r_overlap
save all
op
let rsrc_unit = v(rchk)/1m
let tkelvin = v(tk)

* held impedance at the TIA inputs with the source at a quarter, one and four units
* It is bilinear in the source resistor, so three points fix the resistor that matches z_ring
* through their cross ratio. An open source leaves the RF pins to the switches alone, and its
* operating point falls back to a transient one at ss_cold.
* The match leaves a reactance near 1 ohm in series (x_source), which is left out, since it is
* 2 to 3% of the resistor and moves the held impedance by about 1%.
alter vsrc acmag = 0
alter ihtest acmag = 1
alter n.xrs.nr1 m = 4
ac lin 1 40meg 40meg
let z_low = v(held_tip,held_tin)/((i(vhsensen) - i(vhsensep))/2)
alter n.xrs.nr1 m = 0.25
ac lin 1 40meg 40meg
let z_high = v(held_tip,held_tin)/((i(vhsensen) - i(vhsensep))/2)
alter n.xrs.nr1 m = 1
ac lin 1 40meg 40meg
let z_unit = v(held_tip,held_tin)/((i(vhsensen) - i(vhsensep))/2)
let r_low = op1.rsrc_unit/4
let r_unit = op1.rsrc_unit
let r_high = op1.rsrc_unit*4
let r_source = 0
let cross = (tran1.z_ring - ac1.z_low)*(z_unit - ac2.z_high)/((tran1.z_ring - ac2.z_high)*(z_unit - ac1.z_low))
let r_match = (r_low*(r_unit - r_high) - cross*r_high*(r_unit - r_low))/((r_unit - r_high) - cross*(r_unit - r_low))
let r_source = real(r_match)
let x_source = imag(r_match)
print ac1.z_low ac2.z_high z_unit r_source x_source
if r_source le 0
  echo "error: the ring's IF impedance is below what the held switches and overlap resistor give"
  quit 1
end

* source at the matching resistor, read back at 40 MHz and checked against the measured impedance
let m_source = op1.rsrc_unit/r_source
alter n.xrs.nr1 m = $&m_source
alter n.xrchk.nr1 m = $&m_source
ac lin 1 40meg 40meg
let rsrc = mag(v(rchk))/1m
set rsrc_value = $&rsrc
let z_held = v(held_tip,held_tin)/((i(vhsensen) - i(vhsensep))/2)
let z_held_re = real(z_held)
let z_held_im = imag(z_held)
print rsrc z_held_re z_held_im

* held gains at 40 MHz, from the ring's RF pins and from VSRC, and the open-circuit EMF of the RF
* source and balun at 5.84 GHz (ngspice gives one point for lin 2)
alter ihtest acmag = 0
alter vsrc acmag = 1
alter vthev acmag = 1
ac lin 3 40meg 5.84g
let held_if = v(held_ifp,held_ifn)
let held_rf = v(held_rfp,held_rfn)
let thev_rf = v(thev_rfp,thev_rfn)
let ring_gain = mag(held_if[0]/held_rf[0])
let emf_gain = mag(held_if[0])
let held_gain_db = db(2/pi*ring_gain)
let held_gain_vsrc_db = db(emf_gain)
let held_gain_gap_db = abs(held_gain_db - tran1.conv_ring_db)
let balun_emf_vs_source_db = db(mag(thev_rf[2]))
print held_gain_db held_gain_vsrc_db held_gain_gap_db balun_emf_vs_source_db

* held copy's noise gain, from VHSENSEP to the IF output at 40 MHz
alter vsrc acmag = 0
alter vthev acmag = 0
alter vhsensep acmag = 1
ac lin 1 40meg 40meg
let noise_gain_held_db = db(v(held_ifp,held_ifn)/v(held_rip,held_tip))
let noise_gain_gap_db = abs(noise_gain_held_db - tran1.noise_gain_ring_db)
print noise_gain_held_db noise_gain_gap_db

* spot noise at 40 MHz, the middle of three points
alter vhsensep acmag = 0
alter vsrc acmag = 1
noise v(held_ifp,held_ifn) VSRC lin 3 39meg 41meg 1
setplot previous
let out_total = onoise_spectrum[1]
let out_source = onoise_n.xrs.nr1[1]

* The source rppd must show 4kTR at the output; an r3_cmc without noise would read zero
* here and leave nf_dsb_db undefined.
let out_expected = sqrt(4*1.380649e-23*op1.tkelvin*$rsrc_value)*ac5.emf_gain
let source_noise_ratio = out_source/out_expected

* A noise figure takes its source at T0 = 290 K, so the held source's part of the output is scaled
* from the corner temperature to T0, while the devices keep the corner's.
let t_zero = 290
let out_source_t0 = out_source*sqrt(t_zero/op1.tkelvin)
let out_total_t0 = sqrt(out_total^2 - out_source^2 + out_source_t0^2)
let nf_held_db = 10*log10((out_total_t0/out_source_t0)^2)

* The reference is the 100 ohm RF source's own noise at T0 in the two signal sidebands, carried to
* the output by the conversion gain from its EMF in the same deck, with the image sideband taken
* at the same gain. The ideal commutation factor pi^2/8 on the held figure assumes that 8/pi^2 of
* the held source's noise comes from those sidebands; with the running ring's harmonics, loss and
* overlap it is 0.4 to 0.5, so nf_dsb_ideal_db is printed for comparison only.
let out_reference = sqrt(2*4*1.380649e-23*t_zero*100)*10^(tran1.conv_emf_db/20)
let reference_share = (out_reference/out_source_t0)^2
if source_noise_ratio > 0.8
  if source_noise_ratio < 1.25
    let nf_dsb_ideal_db = nf_held_db + 10*log10(pi^2/8)
    if out_reference < out_total_t0
      let nf_dsb_db = 10*log10((out_total_t0/out_reference)^2)
    end
  end
end
print source_noise_ratio nf_held_db reference_share nf_dsb_ideal_db nf_dsb_db

* shares of the output noise power by group
let power_total = onoise_spectrum^2
let power_pair = 0
foreach device xmp1.nsg13_lv_pmos xmp2.nsg13_lv_pmos
  let power_pair = power_pair + onoise_n.xhtia.xota.xamp.$device ^2
end
let power_loads = 0
foreach device xml1.nsg13_lv_nmos xml2.nsg13_lv_nmos
  let power_loads = power_loads + onoise_n.xhtia.xota.xamp.$device ^2
end
let power_ota_rest = 0
foreach device xmt.nsg13_lv_pmos xmd1.nsg13_lv_pmos xmd2.nsg13_lv_pmos xmf1.nsg13_lv_pmos
+ xmf2.nsg13_lv_pmos xmn1.nsg13_lv_nmos xmn2.nsg13_lv_nmos xmo1.nsg13_lv_pmos xmo2.nsg13_lv_pmos
+ xmct.nsg13_lv_pmos xmc1.nsg13_lv_pmos xmc2.nsg13_lv_pmos xmc3.nsg13_lv_nmos xmc4.nsg13_lv_nmos
+ xsw1.nsg13_lv_pmos xsw2.nsg13_lv_pmos xsw3.nsg13_lv_nmos xsw4.nsg13_lv_nmos xsw5.nsg13_lv_nmos
  let power_ota_rest = power_ota_rest + onoise_n.xhtia.xota.xamp.$device ^2
end
foreach device n.xhtia.xota.xamp.xrz1.nr1 n.xhtia.xota.xamp.xrz2.nr1 r.xhtia.xota.xamp.xcc1.r1
+ r.xhtia.xota.xamp.xcc2.r1 n.xhtia.xota.xsense.xrs1.nr1 n.xhtia.xota.xsense.xrs2.nr1
+ r.xhtia.xota.xsense.xcs1.r1 r.xhtia.xota.xsense.xcs2.r1
  let power_ota_rest = power_ota_rest + onoise_$device ^2
end
let power_feedback = onoise_n.xhtia.xnet.xrf1.nr1^2 + onoise_n.xhtia.xnet.xrf2.nr1^2
let power_source = onoise_n.xrs.nr1^2
let power_switches = 0
foreach device xma1.nsg13_lv_nmos xma2.nsg13_lv_nmos xma3.nsg13_lv_nmos xma4.nsg13_lv_nmos
+ xmb1.nsg13_lv_nmos xmb2.nsg13_lv_nmos xmb3.nsg13_lv_nmos xmb4.nsg13_lv_nmos xmc1.nsg13_lv_nmos
+ xmc2.nsg13_lv_nmos xmc3.nsg13_lv_nmos xmc4.nsg13_lv_nmos xmd1.nsg13_lv_nmos xmd2.nsg13_lv_nmos
+ xmd3.nsg13_lv_nmos xmd4.nsg13_lv_nmos
  let power_switches = power_switches + onoise_n.xhring.$device ^2
end
let power_overlap = onoise_roverlap^2

* The rest of the held copy: the TIA's other passives and switches, the IF load and the gate and
* float resistors. The bias and control blocks are left out, since they reach the symmetric
* copy's output only in common mode, so the sum of all shares checks the grouping.
let power_other = 0
foreach device r.xhtia.xnet.xcf1.r1 r.xhtia.xnet.xcf2.r1 r.xhtia.xnet.xcin.r1 r.xhtia.xnet.xcv1.r1
+ n.xhtia.xnet.xrv1.nr1 n.xhtia.xnet.xrv2.nr1 n.xhtia.xnet.xrv3.nr1 n.xhtia.xnet.xsv1.nsg13_lv_nmos
+ n.xhtia.xnet.xsc1.nsg13_lv_nmos n.xhtia.xnet.xsp1.nsg13_lv_nmos n.xhtia.xnet.xsp2.nsg13_lv_nmos
+ n.xhload.xr1.nr1 n.xhload.xr2.nr1 r.xhload.xc1.r1 r.xhload.xc2.r1 rgp rgn rflp rfln
  let power_other = power_other + onoise_$device ^2
end
let share_pair = power_pair[1]/power_total[1]
let share_loads = power_loads[1]/power_total[1]
let share_ota_rest = power_ota_rest[1]/power_total[1]
let share_feedback = power_feedback[1]/power_total[1]
let share_source = power_source[1]/power_total[1]
let share_switches = power_switches[1]/power_total[1]
let share_overlap = power_overlap[1]/power_total[1]
let share_other = power_other[1]/power_total[1]
let share_amplifier = share_pair + share_loads + share_ota_rest + share_feedback
let share_sum = share_amplifier + share_source + share_switches + share_overlap + share_other
print share_pair share_loads share_ota_rest share_feedback
print share_source share_switches share_overlap share_other share_sum
.endc
.end
