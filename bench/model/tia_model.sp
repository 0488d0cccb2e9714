Two IF tones through the Verilog-A model's TIA with its switches held
* The model bench writes the model card (tia_card.spice): the corner's TIA, and switches A and B
* held on hard and C and D off, so the tones reach the TIA as currents from a source of r_ring
* across its inputs, as in the transistor TIA's own two-tone (tia.sp). A second copy takes the
* tones at f_low and f_wide.
.include ../ports.inc
.include tia_card.spice

.param r_ring=1g tone_current=100u f_low=40e6 f_high=41e6 f_wide=60e6 settle=100n window=1u v_ocm=0.4

VLOP lop 0 {v_ocm + 1}
VLON lon 0 {v_ocm - 1}
ILOW rfn rfp dc 0 SIN(0 {tone_current} {f_low})
IHIGH rfn rfp dc 0 SIN(0 {tone_current} {f_high})
RSOURCE rfp rfn {r_ring}
IWLOW wrfn wrfp dc 0 SIN(0 {tone_current} {f_low})
IWIDE wrfn wrfp dc 0 SIN(0 {tone_current} {f_wide})
RWSOURCE wrfp wrfn {r_ring}
BFL flow 0 V={f_low}
BFH fhigh 0 V={f_high}
BFW fwide 0 V={f_wide}
BST tstop 0 V={settle + window}
BWIN twindow 0 V={window}

NMIX rfp rfn lop lon ifp ifn 0 ringmix_tia
Xload ifp ifn 0 if_load
NWIDE wrfp wrfn lop lon wifp wifn 0 ringmix_tia
Xwideload wifp wifn 0 if_load

.options reltol=1e-6

.control
pre_osdi ringmix.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(wifp) v(wifn) v(flow) v(fhigh) v(fwide) v(tstop) v(twindow)
op
let stop_time = v(tstop)
let settle_time = v(tstop) - v(twindow) - 1n
tran 1n $&stop_time $&settle_time 1n
let ifd = v(ifp) - v(ifn)
let f_low = v(flow)
let f_high = v(fhigh)
let wide_ifd = v(wifp) - v(wifn)
let f_wide = v(fwide)
wrdata tia_model.dat ifd f_low f_high wide_ifd f_wide
.endc
.end
