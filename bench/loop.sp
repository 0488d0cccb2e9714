Phase margin of the TIA differential and common-mode loops in three source states and clamped
* We open the loops by Tian's double injection (a series voltage and a shunt current, one AC run
* each), which keeps the loading of both sides at the break. The differential loop is opened at
* the OTA inputs with antisymmetric injection. The common-mode loop is opened at the CMFB sense
* node, so it holds every path from the output common mode back to the CMFB amplifier.
* T = (Tv*Ti - 1)/(Tv + Ti + 2) with Tv = -v(network side)/v(amp side) and Ti = I/i(amp side) - 1,
* and the margin is 180 deg + phase(T) where abs(T) = 1.
*
* A short transient of the whole macro with the LO running gives the gate levels, as in the
* noise bench. One copy of the downconverter, taken apart at the break points, then goes
* through three source states in turn, and then the clamped one:
*   phase   A and B on, C and D off, RF balun in place (a short at IF)
*   off     all four gates at the trough of the gate waveform, RF balun in place
*   source  A and B on, C and D off, balun replaced by the commutated source
*   clamped as off, with the clamp closed, so the feedback is the clamp switches' few ohms
* The on and off levels, the resistor across the TIA inputs and the source resistor are found as
* in the noise bench, so that the TIA sees the ring as it does with the LO running. The RF source
* is idle here, so the IF test current runs through the whole transient.
.include ../spice/downconv.spice
.include ports.inc
.param rf_emf=0
.param test_emf=4
.include lo_run.inc

* Without this 10 Gohm to ground at every node, ngspice reaches the operating point at ss_cold
* only through its transient fallback. It moves no node by more than 30 uV.
.option rshunt=1e10

VDD vdda 0 {vdd}
VDDD vddd 0 {vddd}
REN vddd en_in 1k
RCLAMP clamp_in 0 1k

* clamp of the opened copy, open until its clamped state
ROCLAMPL open_clamp_in 0 1k
ROCLAMPH vddd open_clamp_in 1e12

* opened copy, its lines following the top level and the tia and ota subcircuits, with the LO
* buffer's mirror diode in place of the buffer
VGON gate_on 0 {vdd}
VGOFF gate_off 0 0
RGP gate_on open_lop 50
RGN gate_off open_lon 50
Xoctrl en_in open_clamp_in open_en open_enb open_clamp open_clampb vdda 0 ctrl
Xobias open_en open_enb open_iblo open_ib1 open_ib2 open_vlocm vdda 0 bias
XMODIODE open_iblo open_iblo 0 0 sg13_lv_nmos w=8u l=0.3u ng=2
Xoring open_rfp open_rfn ring_p ring_n open_lop open_lon 0 ring
ROVERLAP ring_p ring_n 1e12
VOSENSEP ring_p fp 0
VOSENSEN ring_n fn 0
IOTEST fn fp dc 0 ac 0
Xonet fp fn open_ifp open_ifn open_vocm open_en open_enb open_clamp vdda 0 tia_network
Xoamp ap an open_ifp open_ifn ca open_vocm open_ib1 open_ib2 open_en open_enb vdda 0 ota_amp
Xosense open_ifp open_ifn cs 0 ota_sense
Xoload open_ifp open_ifn 0 if_load

* RF side: the balun and its idle source, or the commutated source, each through a switch
* XRS is a 100 ohm unit whose m is altered to the resistor that matches the ring's IF impedance.
Xosrc 0 0 open_rfa open_rfb balun_p balun_n rf_port
RBALUNP balun_p open_rfp 1m
RBALUNN balun_n open_rfn 1m
XRS open_rfp source_n 0 rppd w=8u l=2.8u b=0
RSOURCE source_n open_rfn 1e12
RFLP open_rfp 0 1g
RFLN open_rfn 0 1g

* IF test current for the source impedance, 0.4 mA through 10 kohm
VTEST test_emfp test_emfn dc 0 SIN(0 {test_emf} 40meg 0)
XRTP test_emfp if_testp 0 rppd w=1u l=19.2u b=0
XRTN if_testn test_emfn 0 rppd w=1u l=19.2u b=0

* resistance of the source unit, read back
ICHK 0 rchk dc 1m ac 1m
XRCHK rchk 0 0 rppd w=8u l=2.8u b=0

* injection sources
Vtp ap fp dc 0 ac 0
Vtn an fn dc 0 ac 0
Itp 0 fp dc 0 ac 0
Itn 0 fn dc 0 ac 0
Vtc ca cs dc 0 ac 0
Itc 0 cs dc 0 ac 0

.control
set num_threads=1
save v(xdut.xcore.lop) v(xdut.xcore.lon) v(ring_level) v(vtg)
+ v(xdut.tip) v(xdut.tin) i(v.xdut.vsensep) i(v.xdut.vsensen)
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
meas tran trough_p min lop from=15n to=40n
meas tran trough_n min lon from=15n to=40n
meas tran g_off_p min gpos from=15n to=40n
meas tran g_off_n min gneg from=15n to=40n
meas tran g_mean avg gsum from=15n to=40n
meas tran g_cos integ gdiff_cos from=15n to=40n
meas tran g_sin integ gdiff_sin from=15n to=40n

* on level and overlap resistor
let g_fundamental = 2*sqrt(g_cos^2 + g_sin^2)/span
let g_off = (g_off_p + g_off_n)/2
let g_on = pi/4*g_fundamental + g_off
meas tran on_p find lop when gpos=$&g_on cross=last from=15n to=40n
meas tran on_n find lon when gneg=$&g_on cross=last from=15n to=40n
let gate_on = (on_p + on_n)/2
let gate_trough = (trough_p + trough_n)/2
let g_overlap = g_mean - g_on - g_off
let r_overlap = 1e12
if g_overlap > 0
  let r_overlap = 2/g_overlap
end
print gate_on gate_trough r_overlap

* source impedance at the ring's IF pins, voltage and current into the ring
* It still settles in this first IF period, so it reads 2% (ff_hot) to 12% (ss_cold) above the noise
* bench's, which waits a second period. A second period here would nearly double the run time,
* and the source state's margin moved by about 1 deg between the two.
let fif = 40meg
let tipd = v(xdut.tip) - v(xdut.tin)
let iring = (i(v.xdut.vsensen) - i(v.xdut.vsensep))/2
let tip_cos = tipd*cos(2*pi*fif*time)
let tip_sin = tipd*sin(2*pi*fif*time)
let iring_cos = iring*cos(2*pi*fif*time)
let iring_sin = iring*sin(2*pi*fif*time)
meas tran tip_c integ tip_cos from=15n to=40n
meas tran tip_s integ tip_sin from=15n to=40n
meas tran iring_c integ iring_cos from=15n to=40n
meas tran iring_s integ iring_sin from=15n to=40n
let z_ring = (tip_c - j(tip_s))/(iring_c - j(iring_s))
let z_ring_re = real(z_ring)
let z_ring_im = imag(z_ring)
let i_test_ring_ua = 2e6*sqrt(iring_c^2 + iring_s^2)/span
print z_ring_re z_ring_im i_test_ring_ua
save v(fp) v(fn) v(ap) v(an) v(cs) v(ca) i(vtp) i(vtn) i(vtc) v(rchk) i(vosensep) i(vosensen)

* source resistor (ac1 to ac3), found as in the noise bench from the source at a quarter, one and
* four units
alter vgon dc = $&gate_on
alter vgoff dc = $&gate_trough
alter roverlap = $&r_overlap
alter rbalunp = 1e12
alter rbalunn = 1e12
alter rsource = 1m
alter iotest acmag = 1
alter n.xrs.nr1 m = 4
ac lin 1 40meg 40meg
let z_low = v(fp,fn)/((i(vosensen) - i(vosensep))/2)
alter n.xrs.nr1 m = 0.25
ac lin 1 40meg 40meg
let z_high = v(fp,fn)/((i(vosensen) - i(vosensep))/2)
alter n.xrs.nr1 m = 1
ac lin 1 40meg 40meg
let z_unit = v(fp,fn)/((i(vosensen) - i(vosensep))/2)
let rsrc_unit = mag(v(rchk))/1m
let r_low = rsrc_unit/4
let r_unit = rsrc_unit
let r_high = rsrc_unit*4
let r_source = 0
let cross = (tran1.z_ring - ac1.z_low)*(z_unit - ac2.z_high)/((tran1.z_ring - ac2.z_high)*(z_unit - ac1.z_low))
let r_match = (r_low*(r_unit - r_high) - cross*r_high*(r_unit - r_low))/((r_unit - r_high) - cross*(r_unit - r_low))
let r_source = real(r_match)
let x_source = imag(r_match)
if r_source le 0
  echo "error: the ring's IF impedance is below what the held switches and overlap resistor give"
  quit 1
end
let m_source = rsrc_unit/r_source
alter n.xrs.nr1 m = $&m_source
print r_source x_source
alter iotest acmag = 0
alter rbalunp = 1m
alter rbalunn = 1m
alter rsource = 1e12

* phase state (ac4 to ac7)
alter vtp acmag = 1
alter vtn acmag = 1
alter vtn acphase = 180
ac dec 40 100k 20g
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
alter itn acphase = 180
ac dec 40 100k 20g
alter itp acmag = 0
alter itn acmag = 0
alter vtc acmag = 1
ac dec 40 100k 20g
alter vtc acmag = 0
alter itc acmag = 1
ac dec 40 100k 20g
alter itc acmag = 0

* off state (ac8 to ac11)
setplot tran1
alter vgon dc = $&gate_trough
alter roverlap = 1e12
alter vtp acmag = 1
alter vtn acmag = 1
ac dec 40 100k 20g
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
ac dec 40 100k 20g
alter itp acmag = 0
alter itn acmag = 0
alter vtc acmag = 1
ac dec 40 100k 20g
alter vtc acmag = 0
alter itc acmag = 1
ac dec 40 100k 20g
alter itc acmag = 0

* source state (ac12 to ac15)
setplot tran1
alter vgon dc = $&gate_on
alter roverlap = $&r_overlap
alter rbalunp = 1e12
alter rbalunn = 1e12
alter rsource = 1m
alter vtp acmag = 1
alter vtn acmag = 1
ac dec 40 100k 20g
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
ac dec 40 100k 20g
alter itp acmag = 0
alter itn acmag = 0
alter vtc acmag = 1
ac dec 40 100k 20g
alter vtc acmag = 0
alter itc acmag = 1
ac dec 40 100k 20g
alter itc acmag = 0

* clamped state (ac16 to ac19), the gates as in the off state
setplot tran1
alter vgon dc = $&gate_trough
alter roverlap = 1e12
alter rbalunp = 1m
alter rbalunn = 1m
alter rsource = 1e12
alter roclampl = 1e12
alter roclamph = 1k
alter vtp acmag = 1
alter vtn acmag = 1
ac dec 40 100k 20g
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
ac dec 40 100k 20g
alter itp acmag = 0
alter itn acmag = 0
alter vtc acmag = 1
ac dec 40 100k 20g
alter vtc acmag = 0
alter itc acmag = 1
ac dec 40 100k 20g

* phase state
let tv = -(ac4.v(fp) - ac4.v(fn))/(ac4.v(ap) - ac4.v(an))
let ti = 2/(ac5.i(vtn) - ac5.i(vtp)) - 1
let t1dm = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac6.v(cs)/ac6.v(ca)
let ti = -1/ac7.i(vtc) - 1
let t1cm = (tv*ti - 1)/(tv + ti + 2)
let mag1dm = mag(t1dm)
let ph1dm = 180/pi*cph(t1dm)
let mag1cm = mag(t1cm)
let ph1cm = 180/pi*cph(t1cm)
meas ac fc1dm when mag1dm=1 fall=1
meas ac phc1dm find ph1dm at=fc1dm
meas ac fc1cm when mag1cm=1 fall=1
meas ac phc1cm find ph1cm at=fc1cm

* off state
let tv = -(ac8.v(fp) - ac8.v(fn))/(ac8.v(ap) - ac8.v(an))
let ti = 2/(ac9.i(vtn) - ac9.i(vtp)) - 1
let t2dm = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac10.v(cs)/ac10.v(ca)
let ti = -1/ac11.i(vtc) - 1
let t2cm = (tv*ti - 1)/(tv + ti + 2)
let mag2dm = mag(t2dm)
let ph2dm = 180/pi*cph(t2dm)
let mag2cm = mag(t2cm)
let ph2cm = 180/pi*cph(t2cm)
meas ac fc2dm when mag2dm=1 fall=1
meas ac phc2dm find ph2dm at=fc2dm
meas ac fc2cm when mag2cm=1 fall=1
meas ac phc2cm find ph2cm at=fc2cm

* source state
let tv = -(ac12.v(fp) - ac12.v(fn))/(ac12.v(ap) - ac12.v(an))
let ti = 2/(ac13.i(vtn) - ac13.i(vtp)) - 1
let t3dm = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac14.v(cs)/ac14.v(ca)
let ti = -1/ac15.i(vtc) - 1
let t3cm = (tv*ti - 1)/(tv + ti + 2)
let mag3dm = mag(t3dm)
let ph3dm = 180/pi*cph(t3dm)
let mag3cm = mag(t3cm)
let ph3cm = 180/pi*cph(t3cm)
meas ac fc3dm when mag3dm=1 fall=1
meas ac phc3dm find ph3dm at=fc3dm
meas ac fc3cm when mag3cm=1 fall=1
meas ac phc3cm find ph3cm at=fc3cm

* clamped state
let tv = -(ac16.v(fp) - ac16.v(fn))/(ac16.v(ap) - ac16.v(an))
let ti = 2/(ac17.i(vtn) - ac17.i(vtp)) - 1
let t4dm = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac18.v(cs)/ac18.v(ca)
let ti = -1/ac19.i(vtc) - 1
let t4cm = (tv*ti - 1)/(tv + ti + 2)
let mag4dm = mag(t4dm)
let ph4dm = 180/pi*cph(t4dm)
let mag4cm = mag(t4cm)
let ph4cm = 180/pi*cph(t4cm)
meas ac fc4dm when mag4dm=1 fall=1
meas ac phc4dm find ph4dm at=fc4dm
meas ac fc4cm when mag4cm=1 fall=1
meas ac phc4cm find ph4cm at=fc4cm

* margins, worst state
let dm_pm_phase_deg = 180 + phc1dm
let dm_pm_off_deg = 180 + phc2dm
let dm_pm_res_deg = 180 + phc3dm
let cm_pm_phase_deg = 180 + phc1cm
let cm_pm_off_deg = 180 + phc2cm
let cm_pm_res_deg = 180 + phc3cm
let dm_pm_clamped_deg = 180 + phc4dm
let cm_pm_clamped_deg = 180 + phc4cm
let dm_fc_off_mhz = fc2dm/1e6
let cm_fc_off_mhz = fc2cm/1e6
compose dm_all values $&dm_pm_phase_deg $&dm_pm_off_deg $&dm_pm_res_deg $&dm_pm_clamped_deg
compose cm_all values $&cm_pm_phase_deg $&cm_pm_off_deg $&cm_pm_res_deg $&cm_pm_clamped_deg
let dm_pm_deg = vecmin(dm_all)
let cm_pm_deg = vecmin(cm_all)
print dm_pm_phase_deg dm_pm_off_deg dm_pm_res_deg dm_pm_clamped_deg cm_pm_phase_deg cm_pm_off_deg cm_pm_res_deg cm_pm_clamped_deg
print dm_fc_off_mhz cm_fc_off_mhz
print dm_pm_deg cm_pm_deg
.endc
.end
