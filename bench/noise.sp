Held-phase noise of the downconverter, DSB noise figure estimate
* ngspice has no periodic noise analysis, so nf_dsb_db is an estimate. We run .noise with
* switches A and B held on and the RF balun and its 100 ohm source replaced by the commutated
* source, which is 100 ohm because a resistor commutated by +-1 is the same resistor at IF.
* Then F_dsb = F_held * pi^2/8, since 8/pi^2 of a broadband source's folded noise comes from the
* two sidebands of the fundamental. held_gain_db is the held AC gain at 40 MHz from the ring's
* RF pins to the IF, times 2/pi, as the conversion gain estimate.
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

* The LO buffer reaches the switch gates through coupling caps, so its inputs cannot hold a
* phase: the top level is placed block by block, with the ring's gates driven from the bench,
* on at VDDA (near the peak of the coupled LO) and off at VSS.
RLOP lohi loip 50
RLON lolo loin 50
RGP gon lop 50
RGN goff lon 50
Xctrl en_in clamp_in en enb clamp clampb vdda 0 ctrl
Xbias en enb iblo ib1 ib2 vlocm vdda 0 bias
Xbuf loip loin cmlp cmln iblo en enb vdda 0 lobuf
Xring rfp rfn tip tin lop lon 0 ring
Xtia tip tin ifp ifn ib1 ib2 en enb clamp vdda 0 tia
Xload ifp ifn 0 if_load

* source EMF in series with the commutated-equivalent resistor
VSRC emf rfn dc 0 ac 1
XRS emf rfp 0 rppd w=8u l=2.8u b=0
RFLP rfp 0 1g
RFLN rfn 0 1g

* resistance and temperature of the source, read back for the thermal-noise check
ICHK 0 rchk 1m
XRCHK rchk 0 0 rppd w=8u l=2.8u b=0
BTK tk 0 V=temper+273.15

.control
set num_threads=1
op
let rsrc = v(rchk)/1m
let tkelvin = v(tk)

ac lin 1 40meg 40meg
let ring_gain = mag(v(ifp,ifn)/v(rfp,rfn))
let emf_gain = mag(v(ifp,ifn))
let held_gain_db = db(2/pi*ring_gain)
let held_gain_emf_db = db(2/pi*emf_gain)
print held_gain_db held_gain_emf_db

* spot noise at 40 MHz, the middle of three points
noise v(ifp,ifn) VSRC lin 3 39meg 41meg 1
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
