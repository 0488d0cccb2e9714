OTA gain with its loop opened at the inputs, the TIA's feedback and input networks, and the TIA's own two-tone
* The model bench puts the corner's header and netlist in front of this deck. The OTA sees
* its own feedback network, CMFB sense and IF load; a series source at each input opens the
* differential loop. Its input is a gate, so the voltage ratio across the OTA alone is its gain.
* A second copy of the network, with its outputs or inputs driven and the other side held,
* gives the feedback admittance and the capacitance across the inputs. The series sources are
* 0 V at DC and in the transient, where the same TIA takes two IF tones at 40 and 41 MHz as
* currents across r_ring, which stands for the ring's mean resistance. The currents are scaled
* from an AC run at f_low so that each output tone is tone_target (differential amplitude). A
* second TIA with its own bias takes the same currents at f_low and f_wide, so that one transient
* also gives the products at the wider spacing. With two_tone=0 the deck stops after the AC runs.
.include ../../spice/downconv.spice
.include ../ports.inc

.param r_ring=1g tone_target=0.2 f_low=40e6 f_high=41e6 f_wide=60e6 settle=100n window=1u two_tone=1

* 10 Gohm from every node to ground: at ss_cold the operating point failed gmin and source stepping
* without it and fell back to a transient one; with it, source stepping converges. Gmin stepping,
* which fails here at every corner tried, is skipped.
.options rshunt=1e10 gminsteps=0

VDD vdda 0 {vdd}
REN vdda en_in 1k
RCLAMP clamp_in 0 1k

Xctrl en_in clamp_in en enb clamp clampb vdda 0 ctrl
Xbias en enb iblo ib1 ib2 vlocm vdda 0 bias
XMDIODE iblo iblo 0 0 sg13_lv_nmos w=8u l=0.3u ng=2   $ the LO buffer's mirror diode

* opened loop
Xnet fp fn ifp ifn vocm en enb clamp vdda 0 tia_network
Xamp ap an ifp ifn cms vocm ib1 ib2 en enb vdda 0 ota_amp
Xsense ifp ifn cms 0 ota_sense
Xload ifp ifn 0 if_load
RRING fp fn {r_ring}
VTP ap fp dc 0 ac 0.5
VTN an fn dc 0 ac 0.5 180
ILOW fn fp dc 0 ac 0 SIN(0 1u {f_low})
IHIGH fn fp dc 0 SIN(0 1u {f_high})

* the copy at the wider spacing
Xwidebias en enb wiblo wib1 wib2 wvlocm vdda 0 bias
XMWDIODE wiblo wiblo 0 0 sg13_lv_nmos w=8u l=0.3u ng=2
Xwidenet wfp wfn wifp wifn wvocm en enb clamp vdda 0 tia_network
Xwideamp wfp wfn wifp wifn wcms wvocm wib1 wib2 en enb vdda 0 ota_amp
Xwidesense wifp wifn wcms 0 ota_sense
Xwideload wifp wifn 0 if_load
RWRING wfp wfn {r_ring}
IWLOW wfn wfp dc 0 SIN(0 1u {f_low})
IWIDE wfn wfp dc 0 SIN(0 1u {f_wide})

* network alone
Xnetwork nip nin nop non nvocm en enb clamp vdda 0 tia_network
VNIP nip 0 dc {vdd/3} ac 0
VNIN nin 0 dc {vdd/3} ac 0
VNOP nop 0 dc {vdd/3} ac 0.5
VNON non 0 dc {vdd/3} ac 0.5 180

BFL flow 0 V={f_low}
BFH fhigh 0 V={f_high}
BFW fwide 0 V={f_wide}
BTT ttarget 0 V={tone_target}
BST tstop 0 V={settle + window}
BWIN twindow 0 V={window}
BTWO ttwo 0 V={two_tone}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let target = v(ttarget)
let low_hz = v(flow)
let high_hz = v(fhigh)
let wide_hz = v(fwide)
let stop_time = v(tstop)
let settle_time = v(tstop) - v(twindow) - 1n
let two_tone = v(ttwo)
set two_tone = $&two_tone
set target = $&target
set low_hz = $&low_hz
set high_hz = $&high_hz
set wide_hz = $&wide_hz
set stop_time = $&stop_time
set settle_time = $&settle_time
ac dec 40 1k 20g
let gain = (v(ifp) - v(ifn)) / (v(ap) - v(an))
let feedback = -2 * i(vnip)
wrdata tia_ota.dat real(gain) imag(gain) real(feedback) imag(feedback)
alter vnop acmag = 0
alter vnon acmag = 0
alter vnip acmag = 0.5
alter vnin acmag = 0.5
alter vnin acphase = 180
ac dec 40 10meg 100meg
let input = -i(vnip)
wrdata tia_input.dat real(input) imag(input)
if $two_tone = 0
  quit
end

* tone currents for the target output
alter vtp acmag = 0
alter vtn acmag = 0
alter ilow acmag = 1
ac lin 1 $low_hz $low_hz
let amplitude = $target / abs(v(ifp) - v(ifn))
set amplitude = $&amplitude
alter @ilow[sin] = [ 0 $amplitude $low_hz ]
alter @ihigh[sin] = [ 0 $amplitude $high_hz ]
alter @iwlow[sin] = [ 0 $amplitude $low_hz ]
alter @iwide[sin] = [ 0 $amplitude $wide_hz ]

* The tones are kept from 1 ns before the window, on 1 ns steps. Steps are held to 0.5 ns: on
* 1 ns steps the products at typical read 1.8 dB low, and on 0.5 ns they agree with reltol 1e-6
* within 0.1 dB.
save v(ifp) v(ifn) v(wifp) v(wifn) v(flow) v(fhigh) v(fwide)
tran 1n $stop_time $settle_time 0.5n
let ifd = v(ifp) - v(ifn)
let f_low = v(flow)
let f_high = v(fhigh)
let wide_ifd = v(wifp) - v(wifn)
let f_wide = v(fwide)
let tone_current = 0 * ifd + $amplitude
wrdata tia_twotone.dat ifd f_low f_high tone_current wide_ifd f_wide
.endc
.end
