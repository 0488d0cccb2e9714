Phase margin of the TIA differential and common-mode loops in three source states
* We open the loops by Tian's double injection (a series voltage and a shunt current, one
* AC run each), which keeps the loading of both sides at the break. The differential loop is
* opened at the OTA inputs with antisymmetric injection. The common-mode loop is opened at the
* CMFB sense node, so it holds every path from the output common mode back to the CMFB amplifier.
* T = (Tv*Ti - 1)/(Tv + Ti + 2) with Tv = -v(network side)/v(amp side) and Ti = I/i(amp side) - 1,
* and the margin is 180 deg + phase(T) where abs(T) = 1.
.include ../spice/downconv.spice
.include ports.inc

VDD vdda 0 {vdd}
VDDD vddd 0 {vddd}
REN vddd en_in 1k
RCLAMP clamp_in 0 1k
VLOP lohi 0 {0.7*vdd+0.3}
VLON lolo 0 {0.7*vdd-0.3}
VGON gon 0 {vdd}
VGOFF goff 0 0

* The downconverter taken apart at the break points, its lines following the top level and
* the tia and ota subcircuits. The LO buffer reaches the switch gates through coupling caps,
* so its inputs cannot hold a phase: the ring is placed on its own with its gates driven from
* the bench, on at VDDA (near the peak of the coupled LO) and off at VSS.
.subckt opened rfp rfn lohi lolo gp gn en_in clamp_in vdda ap an fp fn ca cs
RLOP lohi loip 50
RLON lolo loin 50
RGP gp lop 50
RGN gn lon 50
RFLP rfp 0 1g
RFLN rfn 0 1g
Xctrl en_in clamp_in en enb clamp clampb vdda 0 ctrl
Xbias en enb iblo ib1 ib2 vlocm vdda 0 bias
Xbuf loip loin cmlp cmln iblo en enb vdda 0 lobuf
Xring rfp rfn fp fn lop lon 0 ring
Xnet fp fn ifp ifn vocm en enb clamp vdda 0 tia_network
Xamp ap an ifp ifn ca vocm ib1 ib2 en enb vdda 0 ota_amp
Xsense ifp ifn cs 0 ota_sense
Xload ifp ifn 0 if_load
.ends opened

* one phase on: the RF balun secondary shorts the ring at IF
X1 rf1p rf1n lohi lolo gon goff en_in clamp_in vdda ap1 an1 fp1 fn1 ca1 cs1 opened
Xsrc1 0 0 rf1a rf1b rf1p rf1n rf_port
* all switches off, both gates low
X2 rf2p rf2n lohi lolo goff goff en_in clamp_in vdda ap2 an2 fp2 fn2 ca2 cs2 opened
Xsrc2 0 0 rf2a rf2b rf2p rf2n rf_port
* commutated-equivalent source, 100 ohm (the 1:1 balun's 100 ohm source, which a
* commutation by +-1 leaves unchanged at IF)
X3 rf3p rf3n lohi lolo gon goff en_in clamp_in vdda ap3 an3 fp3 fn3 ca3 cs3 opened
XRS3 rf3p rf3n 0 rppd w=8u l=2.8u b=0

* injection sources
Vtp1 ap1 fp1 dc 0 ac 0
Vtn1 an1 fn1 dc 0 ac 0
Itp1 0 fp1 dc 0 ac 0
Itn1 0 fn1 dc 0 ac 0
Vtc1 ca1 cs1 dc 0 ac 0
Itc1 0 cs1 dc 0 ac 0
Vtp2 ap2 fp2 dc 0 ac 0
Vtn2 an2 fn2 dc 0 ac 0
Itp2 0 fp2 dc 0 ac 0
Itn2 0 fn2 dc 0 ac 0
Vtc2 ca2 cs2 dc 0 ac 0
Itc2 0 cs2 dc 0 ac 0
Vtp3 ap3 fp3 dc 0 ac 0
Vtn3 an3 fn3 dc 0 ac 0
Itp3 0 fp3 dc 0 ac 0
Itn3 0 fn3 dc 0 ac 0
Vtc3 ca3 cs3 dc 0 ac 0
Itc3 0 cs3 dc 0 ac 0

.control
set num_threads=1
op

* differential voltage, differential current, common-mode voltage, common-mode current
foreach k 1 2 3
  alter vtp$k acmag = 1
  alter vtn$k acmag = 1
  alter vtn$k acphase = 180
end
ac dec 40 100k 20g
foreach k 1 2 3
  alter vtp$k acmag = 0
  alter vtn$k acmag = 0
  alter itp$k acmag = 1
  alter itn$k acmag = 1
  alter itn$k acphase = 180
end
ac dec 40 100k 20g
foreach k 1 2 3
  alter itp$k acmag = 0
  alter itn$k acmag = 0
  alter vtc$k acmag = 1
end
ac dec 40 100k 20g
foreach k 1 2 3
  alter vtc$k acmag = 0
  alter itc$k acmag = 1
end
ac dec 40 100k 20g

* one phase on
let tv = -(ac1.v(fp1)-ac1.v(fn1))/(ac1.v(ap1)-ac1.v(an1))
let ti = 2/(ac2.i(vtn1)-ac2.i(vtp1)) - 1
let t1dm = (tv*ti-1)/(tv+ti+2)
let tv = -ac3.v(cs1)/ac3.v(ca1)
let ti = -1/ac4.i(vtc1) - 1
let t1cm = (tv*ti-1)/(tv+ti+2)
let mag1dm = mag(t1dm)
let ph1dm = 180/pi*cph(t1dm)
let mag1cm = mag(t1cm)
let ph1cm = 180/pi*cph(t1cm)
meas ac fc1dm when mag1dm=1 fall=1
meas ac phc1dm find ph1dm at=fc1dm
meas ac fc1cm when mag1cm=1 fall=1
meas ac phc1cm find ph1cm at=fc1cm

* all switches off
let tv = -(ac1.v(fp2)-ac1.v(fn2))/(ac1.v(ap2)-ac1.v(an2))
let ti = 2/(ac2.i(vtn2)-ac2.i(vtp2)) - 1
let t2dm = (tv*ti-1)/(tv+ti+2)
let tv = -ac3.v(cs2)/ac3.v(ca2)
let ti = -1/ac4.i(vtc2) - 1
let t2cm = (tv*ti-1)/(tv+ti+2)
let mag2dm = mag(t2dm)
let ph2dm = 180/pi*cph(t2dm)
let mag2cm = mag(t2cm)
let ph2cm = 180/pi*cph(t2cm)
meas ac fc2dm when mag2dm=1 fall=1
meas ac phc2dm find ph2dm at=fc2dm
meas ac fc2cm when mag2cm=1 fall=1
meas ac phc2cm find ph2cm at=fc2cm

* commutated-equivalent resistor
let tv = -(ac1.v(fp3)-ac1.v(fn3))/(ac1.v(ap3)-ac1.v(an3))
let ti = 2/(ac2.i(vtn3)-ac2.i(vtp3)) - 1
let t3dm = (tv*ti-1)/(tv+ti+2)
let tv = -ac3.v(cs3)/ac3.v(ca3)
let ti = -1/ac4.i(vtc3) - 1
let t3cm = (tv*ti-1)/(tv+ti+2)
let mag3dm = mag(t3dm)
let ph3dm = 180/pi*cph(t3dm)
let mag3cm = mag(t3cm)
let ph3cm = 180/pi*cph(t3cm)
meas ac fc3dm when mag3dm=1 fall=1
meas ac phc3dm find ph3dm at=fc3dm
meas ac fc3cm when mag3cm=1 fall=1
meas ac phc3cm find ph3cm at=fc3cm

* margins, worst state
let dm_pm_phase_deg = 180 + phc1dm
let dm_pm_off_deg = 180 + phc2dm
let dm_pm_res_deg = 180 + phc3dm
let cm_pm_phase_deg = 180 + phc1cm
let cm_pm_off_deg = 180 + phc2cm
let cm_pm_res_deg = 180 + phc3cm
let dm_fc_off_mhz = fc2dm/1e6
let cm_fc_off_mhz = fc2cm/1e6
compose dm_all values $&dm_pm_phase_deg $&dm_pm_off_deg $&dm_pm_res_deg
compose cm_all values $&cm_pm_phase_deg $&cm_pm_off_deg $&cm_pm_res_deg
let dm_pm_deg = vecmin(dm_all)
let cm_pm_deg = vecmin(cm_all)
print dm_pm_phase_deg dm_pm_off_deg dm_pm_res_deg cm_pm_phase_deg cm_pm_off_deg cm_pm_res_deg
print dm_fc_off_mhz cm_fc_off_mhz
print dm_pm_deg cm_pm_deg
.endc
.end
