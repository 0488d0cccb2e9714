OTA gain with its loop opened at the inputs, and the TIA's feedback and input networks
* The model bench puts the corner's header and netlist in front of this deck. The OTA sees
* its own feedback network, CMFB sense and IF load; a series source at each input opens the
* differential loop. Its input is a gate, so the voltage ratio across the OTA alone is its gain.
* A second copy of the network, with its outputs or inputs driven and the other side held,
* gives the feedback admittance and the capacitance across the inputs.
.include ../../spice/downconv.spice
.include ../ports.inc

.param r_ring=1g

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

* network alone
Xnetwork nip nin nop non nvocm en enb clamp vdda 0 tia_network
VNIP nip 0 dc {vdd/3} ac 0
VNIN nin 0 dc {vdd/3} ac 0
VNOP nop 0 dc {vdd/3} ac 0.5
VNON non 0 dc {vdd/3} ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 40 1k 20g
let gain = (v(ifp) - v(ifn)) / (v(ap) - v(an))
let feedback = -2 * i(vnip)
wrdata tia_ota.dat real(gain) imag(gain) real(feedback) imag(feedback)
alter vnop acmag = 0
alter vnon acmag = 0
alter vnip acmag = 0.5
alter vnin acmag = 0.5
alter vnin acphase = 180
ac dec 40 1k 20g
let input = -i(vnip)
wrdata tia_input.dat real(input) imag(input)
.endc
.end
