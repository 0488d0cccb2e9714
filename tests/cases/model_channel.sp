Verilog-A ring mixer at DC: switch A against its channel level
* Written for tests/model.tcl. Switches A and B have their gates at 1 V, C and D are off, and 5 mV
* across each RF pin and its TIA input drives current through A and B into the feedback
* resistors. The RF pins and the TIA inputs then sit at 0.4 V, and again at 0.5 V, where the
* higher channel leaves A and B less on.
.param channel=0.4
VRP rfp 0 {channel + 5m}
VRN rfn 0 {channel - 5m}
VLP lop 0 1.0
VLN lon 0 -1.0
NMIX rfp rfn lop lon ifp ifn 0 held_mixer
.model held_mixer ringmix g_max=0.05 v_half=0.5 v_soft=0.1 a0=1e5 f_unity=1e13 f_second=1e13 c3_stage1=0 c3_stage2=0
+ r_feedback=470 c_feedback=1.5e-12 c_input=4e-12 v_ocm={channel}

.control
pre_osdi ringmix.osdi
set num_threads=1
op
print v(ifp) - v(ifn)
alterparam channel=0.5
reset
op
print v(ifp) - v(ifn)
.endc
.end
