Verilog-A model's TIA with its output stage's third-order terms, two tones at low frequency
* Written for tests/model.tcl. Switches A and B are held on and C and D off, so the tone currents
* reach the TIA from 940 ohm across its inputs. The OTA's poles are far above the tones and there
* are no capacitors, so the loop gain is a0 r_source / (2 r_feedback + r_source): 50 for the first
* copy, which has c3_stage1 at 1, and 15 for the second, whose a0 is 30 and c3_stage2 0.2. Gear
* on 0.25 ns steps, since trapezoidal steps ring on the OTA's fast internal nodes.
VLP lop 0 1.4
VLN lon 0 -0.6
ILOW rfn rfp dc 0 SIN(0 300u 40e6)
IHIGH rfn rfp dc 0 SIN(0 300u 41e6)
RSOURCE rfp rfn 940
NMIX rfp rfn lop lon ifp ifn 0 first_stage
ISLOW srfn srfp dc 0 SIN(0 300u 40e6)
ISHIGH srfn srfp dc 0 SIN(0 300u 41e6)
RSECOND srfp srfn 940
NSECOND srfp srfn lop lon sifp sifn 0 second_stage
.model first_stage ringmix g_max=1e3 v_half=0 v_soft=0.01 a0=100 f_unity=1e13 f_second=1e13 c3_stage1=1 c3_stage2=0
+ r_feedback=470 c_feedback=0 c_input=0 v_ocm=0.4
.model second_stage ringmix g_max=1e3 v_half=0 v_soft=0.01 a0=30 f_unity=1e13 f_second=1e13 c3_stage1=0 c3_stage2=0.2
+ r_feedback=470 c_feedback=0 c_input=0 v_ocm=0.4
.options method=gear reltol=1e-6

.control
pre_osdi ringmix.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(sifp) v(sifn)
tran 1n 1.05u 49n 0.25n
let ifd = v(ifp) - v(ifn)
let second_ifd = v(sifp) - v(sifn)
wrdata model_output_stage.dat ifd second_ifd
.endc
.end
