* wake-up sequencer in Icarus through d_cosim
.subckt sequencer RST_N EN CLK READY CLAMP EN_BIAS VSS

* thresholds at vddd/2, so that Icarus never sees x on the clock
ain [%vd(RST_N VSS) %vd(EN VSS) %vd(CLK VSS)] [rst_n_d en_d clk_d] seq_in

* logic, vectors {rst_n, en, clk} and {ready, clamp, en_bias}
aseq [rst_n_d en_d clk_d] [ready_d clamp_d en_bias_d] seq_logic

* real edges and a real source impedance into the macro
aout [ready_d clamp_d en_bias_d] [ready_o clamp_o en_bias_o] seq_out
XRRDY ready_o READY VSS rppd w=0.5u l=1.9u b=0      $ about 1 kohm
XRCLP clamp_o CLAMP VSS rppd w=0.5u l=1.9u b=0
XREN en_bias_o EN_BIAS VSS rppd w=0.5u l=1.9u b=0

.model seq_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
.model seq_out dac_bridge(out_low=0 out_high={vddd} out_undef=0 input_load=1f t_rise=100p t_fall=100p)

* The sign-off tool replaces $ROOT by the project root and links the compiled model into
* each run folder. A deck run by hand must give the path itself.
.model seq_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq.vvp"] delay=10p)
.ends sequencer
