Phase margin of the CML swing-reference loop in the bias block
* We open the loop at fb, between the reference branch (XMR and the 35-unit string) and the error
* amplifier's input, by Tian's double injection (a series voltage and a shunt current, one AC run
* each), which keeps the loading of both sides. IBLO feeds the LO buffer's own mirror diode.
* T = (Tv*Ti - 1)/(Tv + Ti + 2) with Tv = -v(fb)/v(amp side) and Ti = -1/i(series source) - 1,
* and the margin is 180 deg + phase(T) where abs(T) = 1.
.include ../spice/ctrl.spice
.include ../spice/bias.spice
.include ../spice/lobuf.spice

VDD vdda 0 {vdd}
VDDD vddd 0 {vddd}
REN vddd en_in 1k
RCLAMP clamp_in 0 1k

* bias block taken apart at fb, its lines following the bias subcircuit
Xctrl en_in clamp_in en enb clamp clampb vdda 0 ctrl
Xcore en enb iblo ib1 ib2 vlocm vp fb vset gref vdda 0 bias_core
Xamp fb_amp vset gref vp en enb vdda 0 swing_amp

* loads: the LO buffer with its inputs at the centre-tap level, and the OTA bias diodes
VIBLO iblo iblo_diode 0
Xbuf vlocm vlocm cmlp cmln iblo_diode en enb vdda 0 lobuf
XMD1 ib1 ib1 vdda vdda sg13_lv_pmos w=8u l=0.3u ng=2
XMD2 ib2 ib2 vdda vdda sg13_lv_pmos w=4u l=0.3u ng=1

* injection sources
VTF fb_amp fb dc 0 ac 0
ITF 0 fb dc 0 ac 0

.control
set num_threads=1
op
let iblo_ua = i(viblo)/1u
let fb_error_mv = (v(fb) - v(vset))/1m
print iblo_ua fb_error_mv

alter vtf acmag = 1
ac dec 40 10k 10g
alter vtf acmag = 0
alter itf acmag = 1
ac dec 40 10k 10g

let tv = -ac1.v(fb)/ac1.v(fb_amp)
let ti = -1/ac2.i(vtf) - 1
let t = (tv*ti - 1)/(tv + ti + 2)
let t_mag = mag(t)
let t_phase = 180/pi*cph(t)
let t_db = db(t)
meas ac dc_gain_db find t_db at=10k
meas ac fc when t_mag=1 fall=1
meas ac phase_c find t_phase at=fc
let crossover_mhz = fc/1e6
let pm_deg = 180 + phase_c
print dc_gain_db crossover_mhz pm_deg
.endc
.end
