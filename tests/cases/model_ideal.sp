Verilog-A ring mixer with an ideal virtual ground, driven straight from ideal sources
* Written for tests/model.tcl, which links the compiled model into the run folder. The OTA's
* gain and bandwidth are far beyond the loop's needs, so the IF is the closed form
* |Zf| g1 V: the fundamental of one switch's conductance, at gates of 0.9 V mean and 0.2 V
* amplitude against a channel at 0.4 V, times the RF amplitude at the ring, into RF parallel CF.
.param vocm=0.4
VRP rfp 0 SIN({vocm} 5m 5.84g)
VRN rfn 0 SIN({vocm} -5m 5.84g)
VLP lop 0 SIN(0.9 0.2 5.8g)
VLN lon 0 SIN(0.9 -0.2 5.8g)
NMIX rfp rfn lop lon ifp ifn 0 ideal_mixer
.model ideal_mixer ringmix g_max=0.05 v_half=0.6 v_soft=0.1 a0=1e5 f_unity=1e13 f_second=1e13 c3_stage1=0 c3_stage2=0
+ r_feedback=470 c_feedback=1.5e-12 c_input=4e-12 v_ocm=0.4
.options method=gear reltol=1e-6

.control
pre_osdi ringmix.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 150n 0 2p
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
let lod = v(lop) - v(lon)
wrdata model_ideal.dat ifd rfd lod
.endc
.end
