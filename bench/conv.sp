Conversion of a 5.8 GHz tone by the whole downconverter, woken by its sequencer
* Sign: LO, RF and IF are positive when the P net is above the N net. The ring
* phase is if_phase_deg = phase(RFP-RFN) - phase(LOP-LON at the gates) - phase(IFP-IFN)
* and holds only the ring and TIA lag; a swapped ring, TIA or IF connection reads near 180.
.include ../spice/downconv.spice
.include ports.inc
.include sequencer.inc

.param ten=30n tlo=610n

* The LO window is resolved to reltol = 1e-3. Against 1e-4 the gain moved by 0.05 dB at ss_hot,
* and the run takes half the time.
.options reltol=1e-3

* supplies
VDD vdda 0 {vdd}
VDDD vddd 0 {vddd}

* 50 MHz clock and enable from the bench, 1 ns edges, through 1 kohm
VCLK clk_src 0 PULSE(0 {vddd} 5n 1n 1n 9n 20n)
RCLK clk_src clk 1k
VEN en_src 0 PULSE(0 {vddd} {ten} 1n 1n 10u 20u)
REN en_src en 1k
VRST rst_src 0 PULSE(0 {vddd} 10n 1n 1n 10u 20u)
RRST rst_src rst_n 1k

* sequencer drives the macro's control pins
Xseq rst_n en clk ready clamp_in en_in 0 sequencer

* LO, 0 dBm trapezoid from 50 ohm, idle until tlo. The second source cancels
* the first one's low level before tlo, so the LO starts at zero on a rising edge.
VLOA loa 0 PULSE(-0.5 0.5 {tlo} 25p 25p 61.2069p 172.4138p)
VLOB loemf loa PULSE(0.5 0 {tlo} 25p 25p 1 2)
RLO loemf lo_p1 50
Xlobalun lo_p1 0 lo_s1 vlocm loin balun lp=0.5n ls=2n cp=0.1p cs=0.34p

* DC step into the CML input before the LO starts, for the LO-path sign at the CML outputs
VSTEP loip lo_s1 PULSE(0 50m 400n 1n 1n 100n 1)

* RF at LO + 40 MHz, -30 dBm available from 100 ohm differential
VRFP rfemfp 0 SIN(0 14.14m 5.84g {tlo})
VRFN rfemfn 0 SIN(0 -14.14m 5.84g {tlo})
Xrf rfemfp rfemfn rfp1 rfp2 rfp rfn rf_port

Xdut rfp rfn loip loin ifp ifn en_in clamp_in vlocm vdda 0 downconv
Xload ifp ifn 0 if_load

* threshold replica of one switch unit at the ring's DC level (0.1 uA per square)
VVTS vts 0 {vdd/3}
IVT 0 vtg {0.1u*10/0.13}
XMVT vtg vtg vts 0 sg13_lv_nmos w=10u l=0.13u ng=4

* Conductance probe: one switch unit, its gate held still at each gate line's trough and peak over
* the window, once the window is over, with drain and source 5 mV either side of the ring's level.
* A probe on the running gate lines would read the channel as the small difference of two large
* gate displacement currents, which the solver's error swamps once the switches turn off.
.include switch_unit.inc
VPROBELEVEL probe_level 0 {vdd/3}
VPROBEGATE probe_gate probe_level 0
VPROBEDRAIN probe_drain probe_level 5m
VPROBESOURCE probe_level probe_source 5m
XMPROBE probe_drain probe_gate probe_source 0 switch_unit

* balun polarity: a 1 ns step into a copy of each model
VPOL pol 0 PULSE(0 1 100n 1n 1n 10n 1)
RPOLR pol rpol_p1 50
Xrfpol rpol_p1 0 rpol_s1 rpol_ct rpol_s2 balun
RRFPL rpol_s1 rpol_s2 100
RRFPC rpol_ct 0 1g
RPOLL pol lpol_p1 50
Xlopol lpol_p1 0 lpol_s1 lpol_ct lpol_s2 balun lp=0.5n ls=2n cp=0.1p cs=0.34p
RLOPL lpol_s1 lpol_s2 100
RLOPC lpol_ct 0 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn) v(rfp1) v(rfp2) v(rfemfp) v(rfemfn) v(xdut.xcore.lop) v(xdut.xcore.lon)
+ v(xdut.tip) v(xdut.tin) i(vdd) i(vprobedrain) v(probe_level) v(clamp_in) v(en) v(vddd) v(vtg) v(vts) v(rpol_s1) v(rpol_s2) v(lpol_s1) v(lpol_s2) v(xdut.xcore.cmlp) v(xdut.xcore.cmln)
* The probe is held after the window inside this transient, because a second analysis would
* start the sequencer's co-simulation again, which it refuses. Each level is held 1 mV either
* side of the extreme for 250 ps, and read at 125 ps and at the end to show that it has settled.
stop when time > 740n
tran 1n 755n
delete all
let halfd = mean(v(vddd)) / 2
meas tran window_release WHEN v(clamp_in)=$&halfd FALL=1 FROM=50n
let level_from = window_release + 20n
let level_to = window_release + 45n
if level_to > 740n
  stop when time > $&level_to
  resume
  delete all
end
let ringcm = (v(xdut.tip) + v(xdut.tin)) / 2
meas tran probe_level_v AVG ringcm FROM=$&level_from TO=$&level_to
meas tran lop_trough MIN v(xdut.xcore.lop) FROM=$&level_from TO=$&level_to
meas tran lop_peak MAX v(xdut.xcore.lop) FROM=$&level_from TO=$&level_to
meas tran lon_trough MIN v(xdut.xcore.lon) FROM=$&level_from TO=$&level_to
meas tran lon_peak MAX v(xdut.xcore.lon) FROM=$&level_from TO=$&level_to
alter vprobelevel dc = $&probe_level_v
let extremes = vector(4)
let extremes[0] = lop_trough - probe_level_v
let extremes[1] = lop_peak - probe_level_v
let extremes[2] = lon_trough - probe_level_v
let extremes[3] = lon_peak - probe_level_v
let heights = vector(8)
let early = vector(8)
let late = vector(8)
let extreme = 0
let hold = 0
while extreme < 4
  foreach offset -1m 1m
    let heights[hold] = extremes[extreme] + $offset
    let height = heights[hold]
    alter vprobegate dc = $&height
    let start = time[length(time) - 1]
    let middle = start + 125p
    stop when time > $&middle
    resume
    delete all
    let drain = i(vprobedrain)
    let early[hold] = -drain[length(drain) - 1] / 10m
    let finish = start + 250p
    stop when time > $&finish
    resume
    delete all
    let drain = i(vprobedrain)
    let late[hold] = -drain[length(drain) - 1] / 10m
    let hold = hold + 1
  end
  let extreme = extreme + 1
end
resume
let halfd = mean(v(vddd)) / 2
let timepoints = length(time)
print timepoints

* release in clocks of 20 ns after enable crosses mid-supply
meas tran ten_cross WHEN v(en)=$&halfd RISE=1
meas tran release WHEN v(clamp_in)=$&halfd FALL=1 FROM=50n
let release_clocks = (release - ten_cross) / 20n
print release_clocks

* LO-path sign from the DC step, and balun polarity mid-edge
let cmld = v(xdut.xcore.cmlp) - v(xdut.xcore.cmln)
let rfpol = v(rpol_s1) - v(rpol_s2)
let lopol = v(lpol_s1) - v(lpol_s2)
meas tran cml_before FIND cmld AT=399n
meas tran cml_after FIND cmld AT=490n
meas tran rf_balun_out FIND rfpol AT=100.5n
meas tran lo_balun_out FIND lopol AT=100.5n
let lo_path_sign = (cml_after - cml_before) / abs(cml_after - cml_before)
let rf_balun_sign = rf_balun_out / abs(rf_balun_out)
let lo_balun_sign = lo_balun_out / abs(lo_balun_out)
print lo_path_sign rf_balun_sign lo_balun_sign

let ifd = v(ifp) - v(ifn)
let ifcm = (v(ifp) + v(ifn)) / 2
let rfd = v(rfp) - v(rfn)
let lop = v(xdut.xcore.lop)
let lon = v(xdut.xcore.lon)
let lod = lop - lon
let ringcm = (v(xdut.tip) + v(xdut.tin)) / 2
let prim = v(rfp1) - v(rfp2)
let emf = v(rfemfp) - v(rfemfn)
let idd = -i(vdd)
let clamp = v(clamp_in)
let vt = v(vtg) - v(vts)
wrdata conv.dat ifd ifcm rfd lop lon lod ringcm prim emf idd clamp vt

* probe table, one row a hold
set probeplot = $curplot
setplot new
let height = {$probeplot}.heights
let conductance = {$probeplot}.late
let conductance_early = {$probeplot}.early
let level = height * 0 + {$probeplot}.probe_level_v
setscale height
wrdata conv_probe.dat conductance conductance_early level
.endc
.end
