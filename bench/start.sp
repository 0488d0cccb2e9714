bias start-up from power-down and from the zero-current state
.include ../spice/ctrl.spice
.include ../spice/bias.spice

VDD vdda 0 {vdd}

* case 1, enable rises at 50 ns from power-down
VEN1 en1_src 0 PULSE(0 {vdd} 50n 1n 1n 10u 20u)
XREN1 en1_src en1_in 0 rppd w=0.5u l=1.9u b=0
VCL1 cl1_src 0 {vdd}
XRCL1 cl1_src cl1_in 0 rppd w=0.5u l=1.9u b=0
XCTRL1 en1_in cl1_in en1 enb1 cl1 clb1 vdda 0 ctrl
XB1 en1 enb1 iblo1 ib1a ib1b vlocm1 vdda 0 bias

* case 2, enabled throughout, core forced to zero current by .ic
VEN2 en2_src 0 {vdd}
XREN2 en2_src en2_in 0 rppd w=0.5u l=1.9u b=0
VCL2 cl2_src 0 {vdd}
XRCL2 cl2_src cl2_in 0 rppd w=0.5u l=1.9u b=0
XCTRL2 en2_in cl2_in en2 enb2 cl2 clb2 vdda 0 ctrl
XB2 en2 enb2 iblo2 ib2a ib2b vlocm2 vdda 0 bias
.ic v(xb2.xcore.vn)=0 v(xb2.vp)={vdd} v(xb2.gref)={vdd} v(xb2.fb)=0

* switch gates of the other blocks on EN and ENB
XCG1 en1 0 cap_cmim w=18u l=18u
XCG2 enb1 0 cap_cmim w=18u l=18u
XCG3 en2 0 cap_cmim w=18u l=18u
XCG4 enb2 0 cap_cmim w=18u l=18u

* OTA bias diodes on IB1 and IB2, LO buffer mirror diode on IBLO
VM1A ib1a_d ib1a 0
XMD1A ib1a_d ib1a_d vdda vdda sg13_lv_pmos w=8u l=0.3u ng=2
VM1B ib1b_d ib1b 0
XMD1B ib1b_d ib1b_d vdda vdda sg13_lv_pmos w=4u l=0.3u ng=1
VM1L iblo1 iblo1_d 0
XMD1L iblo1_d iblo1_d 0 0 sg13_lv_nmos w=4u l=0.3u ng=2
VM2A ib2a_d ib2a 0
XMD2A ib2a_d ib2a_d vdda vdda sg13_lv_pmos w=8u l=0.3u ng=2
VM2B ib2b_d ib2b 0
XMD2B ib2b_d ib2b_d vdda vdda sg13_lv_pmos w=4u l=0.3u ng=1
VM2L iblo2 iblo2_d 0
XMD2L iblo2_d iblo2_d 0 0 sg13_lv_nmos w=4u l=0.3u ng=2

* LO balun centre tap and the LO buffer gates behind it
XCT1 vlocm1 0 cparasitic c=100f
XCT2 vlocm2 0 cparasitic c=100f

.save vdda en1 vlocm1 vlocm2 i(vm1a) i(vm1l) i(vm2a) i(vm2l) i(vdd)
.save @n.xb1.xcore.xmsi.nsg13_lv_nmos[ids] @n.xb2.xcore.xmsi.nsg13_lv_nmos[ids]
.save @n.xb1.xcore.xmn1.nsg13_lv_nmos[ids] @n.xb2.xcore.xmn1.nsg13_lv_nmos[ids]
.save xb1.fb xb1.vset @n.xb1.xcore.xmr.nsg13_lv_pmos[ids]

.control
set num_threads=1
tran 0.2n 2u 0 1n

* settled values over the last 200 ns
meas tran ib1_end avg i(vm1a) from=1.8u to=2u
meas tran ib2_end avg i(vm2a) from=1.8u to=2u
meas tran lo1_end avg i(vm1l) from=1.8u to=2u
meas tran lo2_end avg i(vm2l) from=1.8u to=2u
meas tran ref1_end avg @n.xb1.xcore.xmn1.nsg13_lv_nmos[ids] from=1.8u to=2u
meas tran ref2_end avg @n.xb2.xcore.xmn1.nsg13_lv_nmos[ids] from=1.8u to=2u
meas tran inj1_end avg @n.xb1.xcore.xmsi.nsg13_lv_nmos[ids] from=1.8u to=2u
meas tran inj2_end avg @n.xb2.xcore.xmsi.nsg13_lv_nmos[ids] from=1.8u to=2u
meas tran fb_end avg v(xb1.fb) from=1.8u to=2u
meas tran iref_lo_end avg @n.xb1.xcore.xmr.nsg13_lv_pmos[ids] from=1.8u to=2u
meas tran vlocm_end avg v(vlocm1) from=1.8u to=2u
meas tran vset_end avg v(xb1.vset) from=1.8u to=2u
meas tran vdd_end avg v(vdda) from=1.8u to=2u

* enable edge at the bias pin
let half = vdd_end / 2
meas tran en_rise when v(en1)=$&half rise=1

* last sample outside the 2% band
let out1 = abs(i(vm1a) - ib1_end) gt 0.02 * abs(ib1_end)
let out2 = abs(i(vm2a) - ib2_end) gt 0.02 * abs(ib2_end)
let lout1 = abs(i(vm1l) - lo1_end) gt 0.02 * abs(lo1_end)
let lout2 = abs(i(vm2l) - lo2_end) gt 0.02 * abs(lo2_end)
let settle_en_ns = (vecmax(time * out1) - en_rise) / 1n
let settle_zero_ns = vecmax(time * out2) / 1n

* a core still near zero current at the end reads as never settled
let stuck = (abs(ib1_end) lt 1u) + (abs(ib2_end) lt 1u)
let settle_en_ns = settle_en_ns + 1e6 * stuck
let settle_zero_ns = settle_zero_ns + 1e6 * stuck
let settle_ns = (settle_en_ns + settle_zero_ns + abs(settle_en_ns - settle_zero_ns)) / 2
let fine1 = abs(i(vm1a) - ib1_end) gt 0.01 * abs(ib1_end)
let fine2 = abs(i(vm2a) - ib2_end) gt 0.01 * abs(ib2_end)
let fine_en_ns = (vecmax(time * fine1) - en_rise) / 1n
let fine_zero_ns = vecmax(time * fine2) / 1n
let settle_1pct_ns = (fine_en_ns + fine_zero_ns + abs(fine_en_ns - fine_zero_ns)) / 2
let lo_en_ns = (vecmax(time * lout1) - en_rise) / 1n
let lo_zero_ns = vecmax(time * lout2) / 1n
let iblo_settle_ns = (lo_en_ns + lo_zero_ns + abs(lo_en_ns - lo_zero_ns)) / 2

* settled figures
let iref_ua = ref1_end / 1u
let ib1_ua = ib1_end / 1u
let iblo_ua = lo1_end / 1u
let injector_ua = (abs(inj1_end) + abs(inj2_end) + abs(abs(inj1_end) - abs(inj2_end))) / 2u
let injector_pct = 100 * injector_ua * 1u / ref1_end
let vlocm_ratio = vlocm_end / vdd_end
let vset_ratio = vset_end / vdd_end

* CML swing per side over VDDA, for the LO buffer's 1:35 tail mirror
let swing_ratio = abs(lo1_end * fb_end / iref_lo_end) / vdd_end

print settle_ns settle_en_ns settle_zero_ns settle_1pct_ns iblo_settle_ns
print injector_ua injector_pct iref_ua ib1_ua iblo_ua swing_ratio vlocm_ratio vset_ratio
.endc
.end
