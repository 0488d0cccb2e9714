Design review
=============

The plan of the downconverter was reviewed before design work, apart from its design. Concrete
cases were worked through the plan by calculation from the kit's model files, without simulation
(headroom, range, stability and start-up at the worst corner, the sequencer's edges, the CPU time of
the longest run), and only faults that could be shown were reported. A second reading of the plan
against the specification added two more cases (12 and 13). The plan was fixed for every case, and no
limit of the specification was eased.

The first cut's simulation then showed that the switch gates cannot be driven DC-coupled (case 14).
The gate coupling that replaced it was reviewed in the same way, with simulations of the changed core
at ss_cold, ss_hot and ff_hot, which gave cases 15 to 17.

The first cut as a whole (netlists, benches, measurements and documents) was then read again, with
its figures measured again in copies of the project. Its ten findings are cases 18 to 27, in the
order found.

The design as signed off was read once more in the same way, measured in copies of the project on
the extracted core, with attention to what the sign-off's stand-ins hide. Its nine findings are
cases 28 to 36. Cases 28 (the switches never turned off at the hot corners) and 32 (the LO's coupling
into RF in the drawn array) were closed by the front end's redesign, which also brought the
converted IF bandwidth of case 31 to its stretch row. The OTA's part of case 30 is an open item
(nf_dsb_ota).

The figures of that design were then read again on the converting circuit, in copies of the project.
Its eight findings in the figures, the model and the aim of the redesign are cases 37 to 44; case 44 is open.
Case 45 came with the fifth corner of the sign-off, fast devices hot at 1.08 V, and case 46 with
a reading of the IF while the clamp is closed.

Severity A breaks a binding row, B breaks a stretch row or hides a fault, C costs time.

.. list-table::
   :header-rows: 1
   :widths: 4 4 34 28 30

   * - No.
     - Sev.
     - Failing case
     - Fix
     - Test or run
   * - 1
     - A
     - ss_hot with the LO running: a constant-gm CML tail makes the swing move 2.2× between ss_cold and ss_hot, and the rounded gate waveform leaves every switch off for about a third of the cycle, so the gain falls to about 11 dB.
     - The CML tail follows 0.45·VDDA over an rppd string matched to its loads (constant swing). Simulation then showed that DC-coupled gates cannot reach Vt + 0.25 V at the slow corners at all, so the gates are now AC-coupled and biased from a switch replica (case 14).
     - conv_gain at every corner, 15.01 dB at worst at ss_hot (CI run of 2026-12-25 on commit 2e34968). conv also prints gate_peak_vgs, gate_overdrive (stretch row, at least 0.25 V), all_off_fraction and overlap_fraction. No row holds all_off_fraction, which read 0 at tt (signoff sim conv at tt on commit 9eda697). The crossings of the ranges were run once outside CI, and the core bench's worst conversion gain there was 14.6 dB at fast, hot and 1.08 V (make crossings on commit a1e5353).
   * - 2
     - A
     - ss_hot, two tones at −30 dBm: with RF = 800 Ω and 0.7 GHz GBW the loop gain at 40 MHz is about 1.5 and the input pair alone leaves about +2 dBm IIP3.
     - RF = 470 Ω, CF = 1.5 pF, OTA unity-gain frequency 1.4 to 1.9 GHz over the corners (OTA alone).
     - model.iip3_dbm at every corner (1.92 to 5.61 dBm, the least at ss_cold, signoff run signoff/downconv.toml on commit 6736882); copies of the ``make twotone`` bench at reltol 1e-5, the transistors at LO + 40 and LO + 41 MHz at −20 dBm per tone, read 1.71 to 5.19 dBm, the least at ss_cold (commit 6736882).
   * - 3
     - A
     - The model reads 6 to 10 dB above the transistors if it has a DC Ron and an ideal virtual ground.
     - The model's TIA is the OTA's A0, GBW and second pole closed around RF, CF and Cin, with the OTA's gain taken with the ring's mean conductance across its inputs. Each switch's conductance comes from a switch unit's sweep against its gate-to-channel voltage at the gate levels that the CML reaches, and the RF pins' capacitance from a ring transient driven by the CML.
     - model.gain_error_db at every corner (0.16 to 0.46 dB, CI run of 2026-12-25 on commit 2e34968); the model test with an unlimited OTA gives the closed-form gain within 0.1 dB.
   * - 4
     - A
     - Gain divided by the source EMF and gain divided by the primary voltage differ by 3.5 to 10 dB, so the budget could not be checked.
     - conv refers gain_db to the RF balun primary and prints gain_emf_db beside it.
     - conv at every corner; the measurement test feeds 10 mV at the primary and 30 mV of EMF and expects 15.56 dB and 6.02 dB.
   * - 5
     - A
     - ss_cold wake: an adc_bridge with separate thresholds hands x to Icarus, a 0→x→1 clock edge counts twice, and the clamp opens near 350 ns while wake_clamp still passes.
     - Every adc_bridge has in_low = in_high = vddd/2, and every dac_bridge has 100 ps edges and out_undef at a rail.
     - conv (every corner) and wake print release_clocks, held to 34 ± 1 by the project rows release_clocks_conv and release_clocks_wake. The logic bench (row logic_bench) checks the count against a reference model, and the planted count one short fails it.
   * - 6
     - A
     - ff_hot power-down: the start-up injector conducts from the power-down switch, about 50 µA against the 10 µA limit, and a partly-on injector after start-up shifts the current unseen.
     - The injector and its pull-up are gated by EN, and every divider opens in power-down.
     - idd_pd at ff_hot (4.74 µA, CI run of 2026-12-25 on commit 2e34968); start prints injector_ua, held below 0.2 µA by the project row injector_off. The planted fault tests/faults/injector_ungated.patch (pull-up tied on, hold left out) fails idd_pd, and the faults check of that run caught it.
   * - 7
     - A
     - A polarity figure referred to the balun inputs carries the carrier phase of both paths and can read 88° on a correct macro.
     - θ is referred to the ring; the LO path and balun signs are printed apart.
     - function_polarity at every corner, 32.4° to 43.2° (CI run of 2026-12-25 on commit 2e34968); project rows lo_path_sign, rf_balun_sign and lo_balun_sign; the measurement test (tests/meas.tcl) expects −150° with the IF swapped. A planted swap of the TIA inputs at the top level must fail the model bench's row model_sign, and it did in the faults check of the same CI run. Swaps of the LO and RF connections are not planted.
   * - 8
     - B
     - beat_error_pct and gain_error_db are blind to sign: a reversed chirp or swapped IF reads 0% error.
     - chirp prints θ and the sign of fRF − fLO; the model bench prints its own θ against the transistors' in the same two-tone.
     - chirp at typical with the project row chirp_sideband, +40.0 MHz (CI run of 2026-12-25 on commit 2e34968); the measurement test (tests/meas.tcl) expects −40 MHz with RF below the LO. Project rows model_phase_agreement (30° at every corner) and model_sign (90° at tt), 0.3° to 3.7° in the same CI run; the model test (tests/model.tcl) expects the model with its LO pins swapped within 30° of 180° away. The planted fault with the TIA inputs crossed must fail model_sign, and it did in the faults check of the same CI run.
   * - 9
     - A
     - With every switch off the TIA crossover moves to 150 to 250 MHz and the margin falls to about 42°.
     - loop reports the worst of three source states (one phase on, all off, commutated-equivalent resistor).
     - loop at every corner, with the gate levels of the running LO (case 20); the worst is 59.9° DM and 79.8° CM, both at ss_cold (CI run of 2026-12-25 on commit 2e34968).
   * - 10
     - B
     - Held-phase noise and bandwidth benches with the balun in place see the source 48 dB down at 40 MHz.
     - Held-phase benches replace the balun and source by an rppd equal to the commutated source.
     - noise and ifbw at every corner (the held ifbw read 79.4 MHz at ss_cold in the CI run on commit e46035b). The held gain is compared with a conversion in the same deck (case 20). The core bench swept over 20, 40, 60 and 80 MHz IF at ss_cold read 18.04, 16.22, 14.40 and 12.81 dB (make if-sweep, commit 6fe7de9), so the held-phase bandwidth was optimistic. The rppd is now the impedance that the running ring shows at its IF pins, and ifbw reads the converted response (case 31).
   * - 11
     - C
     - conv with the LO running from enable resolves 0.8 µs at 5.8 GHz, and CI would not fit in 30 minutes.
     - Only conv and wake carry the sequencer, and conv holds the LO and RF idle until 100 ns before the clamp opens.
     - conv and chirp print timepoints; CI prints the wall time of every bench run. conv and chirp now run at reltol 1e-3 (0.05 dB of gain and 0.002% of beat error against 1e-4), and conv measures 20 ns after the release instead of 30 ns (within 0.03 dB). conv took 167 to 183 s a corner and chirp 166 s in the CI run of 2026-12-25, and the whole CI 521 s.
   * - 12
     - A
     - The sequencer opens the clamp at a fixed count (680 ns). A bias that reaches 2% only at 900 ns passes bias_startup, wake_clamp, wake_bias and wake_cm, which are sampled at 1 µs, while the IF is released early.
     - conv (every corner) and wake also measure the supply current and the IF common mode at the instant the clamp opens.
     - Project rows release_bias_conv, release_cm_conv, release_bias_wake and release_cm_wake (2%, 10 mV). Worst in the CI run of 2026-12-24: 0.14% at ss_cold and 7.3 mV at tt, in conv; 0.005% and 0.007 mV in wake.
   * - 13
     - A
     - IIP3 judged on a model with linear switches misses the switches' own distortion; a TIA at +2 dBm and a ring at +3 dBm give about −0.5 dBm together while the row prints +2 dBm.
     - The model's third-order term was first fitted to a two-tone conversion through the whole macro on transistors at the same corner (tones at LO + 40 and LO + 55 MHz). That fit put the switches' distortion on the OTA and was replaced (case 29). Each switch of the model now distorts through its own gate-to-channel voltage, the OTA's third order comes from the TIA's own two-tone, and the whole-macro two-tone is the comparison only.
     - The fit of c3 to within 0.2 dB of the whole macro went with it. The project row model_iip3_agreement holds the model's IIP3 within 1.5 dB of the transistors' in the same two-tone at LO + 40 and LO + 60 MHz at every corner, and the model bench prints both intercepts. make twotone reads the transistors at the specification's tones outside CI. Case 29 gives the figures of both.
   * - 14
     - A
     - ss_cold and ss_hot with the LO running: switch gates driven DC-coupled from the CML can never rise above VDDA while the switch sources sit at VDDA/3, so Vgs stops at 0.72 V against a 0.55 V threshold at ss_cold. The first cut read an all-off fraction of 48% and about 3.4 dB of gain at ss_cold. This was found in the first cut's simulation, not in the review of the plan.
     - The gates are AC-coupled through 1.9 pF cmim and biased through 4 kΩ from a diode-connected switch replica whose source sits at VDDA/3, so the gate mean follows Vocm + Vt. VLOCM moved to 0.85·VDDA for CML tail headroom. The changed part was reviewed again, which gave cases 15 to 17.
     - conv at every corner: gain 13.1 dB at ss_hot and 14.1 dB at ss_cold, gate_overdrive 0.25 V at ss_cold (CI run of 2026-12-24), all_off_fraction 0. idd_pd at ff_hot covers the new power-down paths.
   * - 15
     - B
     - The replica's source comes from its own divider, not from the ring's real DC level, and the TIA holds the ring 26 mV below its Vocm divider at ff_hot. The gate overlap then spreads from 0.10 V (ss_cold) to 0.25 V (ff_hot), and a replica error of −7 mV at ss_cold fails the gate_overdrive stretch row. The replica is one 2.5 µm finger, whose mismatch alone can reach that.
     - None. A replica of several fingers at the same gate bias needs about four times the current, and the PMOS mirror above gbias has no headroom for it at ss_cold. The larger gate swing of case 18 gives the stretch row some room, and the conversion gain at ss_hot moved by 0.3 dB for 60 mV more gate bias and by 1.5 dB for 85 mV less.
     - make mismatch on commit a1e5353 (ten seeds at ss_cold, extracted core): gate bias above Vocm + Vt 0.100 V mean, 7.3 mV sigma; gate_overdrive 0.254 V at the worst seed against 0.25 V; conversion gain 16.00 dB mean, 0.16 dB sigma, 15.73 dB at the worst seed. After the front end's redesign the replica is three fingers at the same current (case 28), and make mismatch on commit 8ca0a56 reads 47 mV mean and 8.4 mV sigma, gate_overdrive 0.238 V at the worst seed, and conversion gain 14.59 dB mean, 0.38 dB sigma, 14.15 dB at the worst seed. Listed as open (replica_reference).
   * - 16
     - C
     - When the LO starts, the 2fLO ripple on the CML tail kicks the tail-mirror gate by 20 mV, the supply current steps by 19% and the gate lines and gbias follow, so recovery takes 70 to 90 ns instead of the 9 ns RC of the gate network. That leaves little of the 100 ns LO lead at ss_cold (release_bias_conv read 1.36%).
     - A 2 pF cmim now holds the tail-mirror gate, behind a pass gate widened so that it charges quickly at wake-up. A larger gbias capacitor was not added, because it would slow the wake-up of case 17.
     - release_bias_conv and release_cm_conv at every corner (0.14% and 3.0 mV at ss_cold in the CI run of 2026-12-24).
   * - 17
     - C
     - gbias is held at VSS in power-down and charges at about 4 mV/ns at ss_cold, so it settles about 560 ns after enable, 50 ns before conv starts the LO. It is the slowest node of the wake-up.
     - gbias now waits at VDDA in power-down (a PMOS on EN) and falls by 0.1 V through the replica at enable, because the replica's mirror current only arrives with IBLO about 250 ns after enable.
     - wake at ss_cold with gbias probed, on the schematic core, for commit a1a83ae (the change) against its parent: settled within 5 mV 402 ns after enable, against 581 ns before. release_bias_conv and release_cm_conv at every corner, at worst 0.527% at ss_cold and 0.20 mV (CI run of 2026-12-25 on commit 2e34968).
   * - 18
     - A
     - R1, Gain margin at ss_hot did not survive wiring: conv read 13.14 dB on the schematic and 11.45 dB with a stand-in for the core's wiring (60 fF on each gate line, 50 fF on each CML output, 30 fF on the ring's LO nets). The 160 Ω CML loads put the output pole near 2.5 GHz, so the gates saw 0.13 V of LO fundamental.
     - The CML loads are two 160 Ω units a side with a 1:76 tail mirror (same I·R, twice the current), the pair is 72 µm and the switches 160 µm. The enabled current rose from 8.4 to 11.9 mA at typical. The knobs that were tried and their gains are in the design-failure notes.
     - conv at every corner on the schematic before drawing (15.5 dB at ss_hot, 16.4 dB at ss_cold) and with the wiring stand-in at ss_hot (14.6 dB), commit 41d69f1; conv on the extracted core in the CI run of 2026-12-25: 17.55, 16.12, 15.04 and 16.87 dB (tt, ss_cold, ss_hot, ff_hot); the core's own row core_gain in signoff/rx_core.toml, 15.13 dB at ss_hot.
   * - 19
     - A
     - R2, The balun model coupled each secondary half to the primary and to the other half at 0.8, which is 0.843 between the primary and the whole secondary.
     - Each half couples to the primary at 0.8·√((1 + kab)/2).
     - balun bench with project rows rf_balun_coupling and lo_balun_coupling (0.800 ± 0.005) and the Q of both windings of both baluns (10 ± 0.2): 0.800 and 10.0.
   * - 20
     - B
     - R3, The held-phase benches held the on-gates at VDDA and the off-gates at VSS, which the AC-coupled LO never gives, and compared a gain at the ring pins with conv's gain at the balun primary. The held gain times 2/π read 4.0 dB above conv at tt, 1.76 dB of it the balun; the rest followed the gate overlap, in which all four switches conduct near each crossing and short the TIA inputs.
     - Each held-phase bench first runs the macro with the LO for 40 ns and measures, through replica switches on the real gate lines, the signal conductance (π/4 of the fundamental of gA − gC) and the mean load (gA + gC) that the TIA sees. The off gates are held at the trough, the on gates where a switch carries the signal conductance over the trough's, and the rest of the mean load goes across the TIA inputs as a resistor.
     - Project row held_gain_agreement: the held gain times 2/π against a conversion at LO + 40 MHz in the same deck, both from the ring pins, 0.13 to 0.60 dB over the corners (CI run on commit e46035b); since case 30 also from the held copy's open-circuit IF EMF, 0.15 to 0.43 dB (CI run of 2026-12-25 on commit 2e34968). nf_dsb comes from the corrected bench, still an estimate, and misses its stretch row at every corner (case 30, open item nf_dsb_ota).
   * - 21
     - B
     - R4, gate_overdrive at ss_cold was 0.2508 V against its 0.25 V stretch row, partly on the overcoupled LO balun.
     - Comes with case 18: the larger gate swing.
     - conv at every corner prints gate_overdrive, overlap_fraction and all_off_fraction (gate_overdrive 0.267 V at ss_cold in the CI run of 2026-12-25 on commit 2e34968); make mismatch prints their spread over ten seeds at ss_cold (0.254 V at the worst seed).
   * - 22
     - B
     - R5, wake compared the IF common mode at 1 µs with its own value at 3 µs, so outputs latched at a rail read 0 mV, while the design-failure notes said the wake bench covered the latch.
     - wake also prints the settled IF common mode against VDDA/3.
     - Project row wake_settled_cm, 30 mV at ss_cold: 4.55 mV in the CI run of 2026-12-25 on commit 2e34968, 241 mV with both outputs tied to VDDA through 20 Ω in a scratch copy of the bench.
   * - 23
     - A
     - R6, The CML swing-reference loop in the bias block had no stability bench; its 58° was an estimate. Its tail XMAT, a copy of the mirror on vn, was in triode at ss_cold (Vds 0.134 V against a Vdsat of 0.159 V, 10.5 µA, operating point at ss_cold on commit 83fae3d).
     - The tail has its own diode with eight times the W/L, fed by a PMOS copy of Iref, and the pair is twice as wide (0.149 V against a Vdsat of 0.100 V at ss_cold, operating point on commit b06fc3c). Footer switches under the tail and its diode keep it off in power-down. The error amplifier is a subcircuit of its own so that a bench can open the loop at fb.
     - swing at every corner, double injection at fb with IBLO into the LO buffer's mirror diode: 60.6° (ff_hot) to 68.4° (ss_hot) against the project row swing_loop_stability at 45°, and idd_pd 4.74 µA at ff_hot (CI run of 2026-12-25 on commit 2e34968). swing and start print IBLO, which moved by 0.4% at most with the new tail (swing and start at every corner on commit b06fc3c).
   * - 24
     - B
     - R7, The sequencer fed the first synchroniser flop into logic (en_bias_q <= en_meta | en_sync), so a metastable en_meta could reach another flop.
     - A third flop delays the synchronised enable, and en_bias is registered from the synchronised enable and that copy only. The bias now starts three clocks after enable; the clamp still opens after 34.
     - wake and conv read release_clocks 33.75 at every corner. The logic bench sweeps the enable edge over every phase of the clock against its reference model (row logic_bench, 0 mismatches).
   * - 25
     - C
     - R8, loop and iso reached their operating point at ss_cold only through ngspice's transient fallback; loop's AC runs were linearised around that point.
     - iso, loop, noise and ifbw set .option rshunt (10 GΩ from every node to ground), which moves no node by more than 30 µV. The cause inside ngspice's Newton iteration was not isolated.
     - A post script counts the fallbacks in the logs of loop and iso; project rows operating_point_loop and operating_point_iso hold the count to 0 at every corner.
   * - 26
     - C
     - R9, The resistor strings of the bias block were typed out by a script that was not kept.
     - The long divider legs are single bent rppd with two segment lengths trimmed for the bends; the 35-unit CML reference stays made of the LO buffer's load unit.
     - start at every corner before and after: vset/VDDA 0.4505 to 0.4506 and VLOCM/VDDA 0.8502 to 0.8503, against 0.4505 to 0.4506 and 0.8501 to 0.8502 before.
   * - 27
     - C
     - R10, Docs and tests lagged the design: stale figures, a release_bias_error_pct test that expected 0 (so a factor of 2 passed), equal gate peaks in the test record, no test of a missing iso record or an LO with no power, a pipe that lost signoff's exit code in make conv.
     - The conversion test record now has unequal gate peaks in both orders and a 2.5% supply step at release; iso with no LO power and a missing iso record must fail (the first found that iso.tcl printed −Inf, and a figure of ±Inf now fails); make conv keeps the exit code and make test fails with no configuration. Figures in the README name their run.
     - tests/meas.tcl in CI.
   * - 28
     - A
     - S1, the switches never turned off at the hot corners: conv printed overlap_fraction 1.00 at ss_hot and ff_hot (0.63 at tt, 0.49 at ss_cold; CI run of 2026-12-25 on commit 2e34968). The gate swung 0.34 to 0.41 V peak to peak around a gate bias 0.1 V above Vocm + Vt, so at ss_hot a switch's conductance only moved between 1.4 and 42 mS, and the ring modulated a resistor rather than commutating.
     - The switch units shrink from 40 µm in 16 fingers to 30 µm in 12, which lowers the CML's load, and the CML loads grow from 2.3 to 3 µm, so the gates swing further. The gate-bias replica grows from one to three of the switches' 2.5 µm fingers at the same current, which sets the gate bias 47 to 160 mV above Vocm + Vt from ss_cold to ff_hot. The RF balun stays 1:1 and the feedback resistor at 470 Ω, because the OTA's third order sets the intercept (Design failures, sections Intercept lost to a step-up RF balun and Intercept set by the OTA's output level). A project row holds overlap_fraction at 0.5 or less.
     - conv at every corner (signoff run signoff/downconv.toml on commit 8ca0a56): overlap_fraction 0.25, 0.20, 0.38 and 0.38 at tt, ss_cold, ss_hot and ff_hot, each switch off for 30 to 40% of the cycle with an off-to-on conductance ratio of 7e-5 to 6.4e-3, gate_overdrive 0.254 V at its lowest (ss_cold); the ring's open-circuit IF EMF −7.5 to −9.0 dB against the RF EMF, where it was −10.8 to −15.6 dB.
   * - 29
     - A
     - S2, the iip3 row was signed on a model whose ring was linear: a switch's conductance followed V(LOP, LON) alone, every third-order term sat on the OTA, and c3 was fitted to a whole-macro two-tone at LO + 40 and LO + 55 MHz. At LO + 40 and LO + 41 MHz the model read 3.69 dBm at ss_hot where the transistors read 0.66 dBm (make twotone, commit a1038b3).
     - Each switch of the model is a tanh of its own gate-to-channel voltage with a body term, fitted to a switch unit's sweep at the gate levels that the CML reaches; the OTA's gain, GBW and second pole come from the OTA with its loop opened, and its third order from the TIA's own two-tone. The whole-macro two-tone is the comparison only, and the project row model_iip3_agreement holds the model's IIP3 within 1.5 dB of the transistors' in the same run.
     - Copies of the make twotone bench at reltol 1e-5 (commit 6736882): 4.45, 1.71, 2.23, 5.19 and 2.00 dBm at tt, ss_cold, ss_hot, ff_hot and ff_hot_lv at −20 dBm per tone; the model's iip3_dbm at the same tones and level 4.99, 1.92, 3.11, 5.61 and 2.39 dBm (signoff run signoff/downconv.toml on the same commit), 0.20 to 0.88 dB above. model_iip3_agreement at LO + 40 and LO + 60 MHz: 0.14 to 0.75 dB (same run); on the old front end it read 1.84 dB at ff_hot (signoff sim model on commit b95b4d3), and the redesign of case 28 closed it (case 39).
   * - 30
     - B
     - S3, the noise figure is the OTA's, not the overlap's: the held-phase output noise at 40 MHz came about 68% (ss_hot) and 70% (ff_hot) from the OTA input pair, and removing the overlap resistor moved nf_dsb at ff_hot only from 15.82 to 14.92 dB; the open item then blamed the overlap.
     - The held-phase benches take their source from the impedance that the running ring shows at its IF pins, measured in the same deck with a 40 MHz test current, and noise_gain_agreement compares the OTA's noise gain of the running ring and of the held copy (case 38). The noise bench prints the share of the output noise of each device group, and refers nf_dsb to the RF source's noise at 290 K in both signal sidebands through the conversion of the same deck. The OTA's redesign for its headroom (case 45) took 0.3 to 0.5 dB off nf_dsb, and the input pair's noise is an open item (nf_dsb_ota).
     - noise at every corner (CI run of 2026-12-25 on commit 2e34968): nf_dsb 17.52, 17.31, 19.63 and 19.95 at tt, ss_cold, ss_hot and ff_hot dB, the OTA input pair's share 66 to 72%; held_gain_agreement 0.15 to 0.43 dB. A scratch copy with the held source forced back to 100 Ω read an EMF gap of 3.95 dB (commit ed37cdf). After the front end's redesign, referred to 290 K: 13.99, 14.56, 17.24 and 14.87 dB, the pair's share 63 to 66% (signoff run signoff/downconv.toml on commit 8ca0a56). Open item nf_dsb_ota.
   * - 31
     - B
     - S4, the IF bandwidth row measured the wrong circuit: the held copy with a 100 Ω source read 81 MHz at ss_cold, with 35 Ω 58 MHz, and the converted response fell 3 dB near 53 MHz from its 20 MHz value. The pole is the TIA loop, GBW / (1 + ZF/ZS), and held_gain_agreement compared the gains from the ring's pins, where the source does not enter.
     - ifbw converts six RF tones at once (LO + 5, 20, 40, 60, 80 and 100 MHz at −40 dBm each), reads each IF tone by DFT over a common window of whole periods, and interpolates the −3 dB point against the lowest tone. The front end's redesign raised the ring's IF impedance, and so the loop's feedback factor.
     - if_bandwidth at ss_cold from the converted response: 42.16 MHz against the 60 MHz stretch row (CI run of 2026-12-25 on commit 2e34968), open item if_bandwidth_converted then; after the front end's redesign 60.72 MHz against the primary and 70.76 MHz against the source EMF, and the TIA margins 59.8° to 73.6° differential and 80.0° to 82.9° common mode (signoff run signoff/downconv.toml on commit 8ca0a56). The interpolation's known answers, a response that never falls 3 dB and a missing tone are in tests/ifbw.tcl.
   * - 32
     - C
     - S5, the isolation loss was put on the unequal LO totals (lop 74.4, lon 77.1 fF), which only make LO common mode. In the merged extraction lop coupled 7.513 fF to RFP and 7.128 fF to RFN, lon 6.992 and 7.371 fF, a differential path of 0.76 fF that the array's mirror kept, since it exchanged LO+ with LO− and RFP with RFN together (make couplings on commit e7666f9).
     - The RF and IF bus order is mirrored between the two halves of the array, so the mirror exchanges the LO nets and keeps RFP on RFP, and both LO tracks run to the far edge of their last column. The README gives the four couplings as the path.
     - make couplings on the redrawn core at the new sizes (commit 8ca0a56): lop to RFP 5.884 and to RFN 5.933 fF, lon to RFP 5.846 and to RFN 5.895 fF, a differential path below 0.001 fF, and 66.7 fF on each LO net. iso at every corner 112.6 to 117.6 dB, and 49.5 dB for the worst of the 30 mismatch samples at tt (signoff run signoff/downconv.toml on commit 8ca0a56).
   * - 33
     - A
     - S6, make conv, the README's first command, stopped on a fresh clone with "there is no file build/layout/rx_core.merged.spice", because it depended only on the sequencer and the model; CI passed because make test draws the core first.
     - make conv depends on the drawn and extracted core, and .ci/run runs make conv and then make test, as a new user does.
     - .ci/run on a clean clone with an empty HOME (CI run of 2026-12-25 on commit 2e34968): make conv drew and extracted the core and read 17.53 dB at tt.
   * - 34
     - B
     - S7, the model bench took about 5 minutes a corner against a 20 minute time-out, and on a loaded machine its run at tt did not finish, which failed the whole sign-off and the planted fault aimed at it.
     - The model's fits come from block runs (a switch unit's sweep, the OTA opened, the TIA's own two-tone) and one whole-macro two-tone of 100 ns window; the model's own runs are resolved on 6 ps steps at reltol 1e-4.
     - The wall time of each corner of the model bench in the CI log: 66 to 73 s (CI run of 2026-12-25 on commit 2e34968); the whole CI 678 s on 8 cores.
   * - 35
     - C
     - S8, checks and claims that drifted: tests/flow_figures.tcl fell out of make test; .ci/run did not install patch; the open item kit_wide_space_deck said the kit's deck finds no wide-line fault at all; the README called spice/ hand-written while the bias block kept a 35-unit string typed out by an unkept script; several figures named no run; and this table said cases were worked by hand.
     - The test is back in make meas-test and .ci/run installs patch. The open item, the README, the datasheet and the rule script say that the kit's deck flags M1.e beside one wide line but misses two wide lines too close, and tests/kit_wide_space_test.py draws a case of each kind. The CML swing reference is seven strings of five load units, written compactly. Every figure in the README and the design notes names its run, and this table no longer says who worked a case.
     - CI (CI run of 2026-12-25 on commit 2e34968): make rules-test runs the kit's deck on both drawn cases; make meas-test runs the flow figure tests.
   * - 36
     - C
     - S9, the README held the whole design story (381 lines): the sequencer's flow settings, the rule measurement and the model's fitting beside the results, blocks, diagram and commands.
     - The README keeps what the IP is, its diagram, its results, its blocks and its commands; the drawn core, the sign convention, the sequencer flow and logic bench, the rule measurement and the model moved to the Design notes.
     - The README and the Design notes as they stand, read; no run covers it.
   * - 37
     - B
     - T1, nf_dsb took its reference noise at the corner temperature: the bench fed temper + 273.15 into the source's noise, so the hot corners read 1.4 dB better and ss_cold 1.0 dB worse than the standard figure.
     - The reference is the RF source's noise at 290 K in both signal sidebands. The devices and the source-noise check keep the corner temperature, and the held source's share of the output is scaled from the corner to 290 K.
     - noise at every corner before the redesign (signoff sim on commit 4f626a3): 17.66, 16.40, 20.98 and 21.30 dB, against 17.52, 17.31, 19.63 and 19.95 dB at the corner temperature; after it 13.99, 14.56, 17.24 and 14.87 dB (signoff run signoff/downconv.toml on commit 8ca0a56).
   * - 38
     - B
     - T2, held_gain_agreement could not see a wrong held source, though the datasheet and the design notes said it did. The held source is solved so that the held impedance equals the running ring's, so the half of the row that compared gains from the open-circuit IF EMF was an identity.
     - held_gain_agreement keeps the gain from the ring's RF pins. The noise bench adds a 3 mV, 40 MHz sine in series with the TIA's positive input over a third IF period, and the project row noise_gain_agreement compares the gain from it to the IF output in the running ring with the same gain of the held copy (AC). The datasheet and the design notes say so.
     - noise at every corner: noise_gain_agreement 0.07, 0.33, 0.04 and 0.08 dB before the redesign (signoff sim on commit 4f626a3), 0.11, 0.02, 0.12 and 0.08 dB after it (signoff run signoff/downconv.toml on commit 8ca0a56); held_gain_agreement 0.09 to 0.37 dB.
   * - 39
     - B
     - T3, the model's LO drive came from the run that it is compared with: the gate levels that set the tanh's range were read from the whole-macro two-tone, and the ring's own block run ended after 11 ns, before the gate bias settled (18.31 mS against 20.65 mS settled).
     - The ring's block run lasts 90 ns and is read over its last two 5 ns windows, and the bench fails if the mean conductance moves by more than 0.5% between them. The gate levels, the conductance and the TIA's source resistance come from it, and the TIA's own two-tone takes its level from the model's IF with a linear OTA. The whole-macro two-tone is the comparison only.
     - model at every corner: model_iip3_agreement 0.28, 0.21, 0.24 and 1.84 dB on the old front end (signoff sim on commit b95b4d3); 0.28, 0.60, 0.15 and 0.20 dB and model_agreement 0.46 to 0.89 dB after the redesign (signoff run signoff/downconv.toml on commit 8ca0a56).
   * - 40
     - B
     - T4, the IF bandwidth's cause was misstated: the response is read against the primary, whose voltage rises with the IF as the TIA's input impedance rises (−9.29 dB of the EMF at 5 MHz, −8.51 dB at 60 MHz at ss_cold), so it fell 3 dB at 42.16 MHz where the response from the EMF fell 3 dB near 50 MHz.
     - ifbw prints the response against the source EMF beside the one against the primary, and the row stays on the primary, as the specification's gain is. The README and the open items gave the cause as measured.
     - ifbw at ss_cold: 42.16 MHz on the primary and 50.30 MHz from the EMF before the redesign (signoff sim on commit b6c4caf); 60.72 and 70.76 MHz after it (signoff run signoff/downconv.toml on commit 8ca0a56). tests/ifbw.tcl holds known answers of both responses.
   * - 41
     - A
     - T5, the noise figure was the front end's loss as much as the OTA's: at tt the ring's open-circuit IF EMF sat 12.0 dB below the RF EMF, against 3.9 dB for an ideal ring behind a lossless 1:1 balun, with 2.8 dB lost in the balun's EMF and about 5 dB in the switches' resistance and overlap.
     - The front end is redesigned with switches that turn off (case 28). A step-up RF balun was tried and dropped for its intercept (Design failures, section Intercept lost to a step-up RF balun), so the balun stays 1:1 with its tuning. The noise bench prints the balun's open-circuit EMF, the ring's open-circuit IF EMF and its IF impedance beside the breakdown.
     - noise at every corner (signoff run signoff/downconv.toml on commit 8ca0a56): the ring's IF EMF −7.49, −8.15, −9.04 and −8.26 dB against the RF EMF at tt, ss_cold, ss_hot and ff_hot (−12.01, −10.76, −13.62 and −15.62 before, signoff sim on commit 4f626a3), within 6 dB of the ideal −3.9 dB; the balun's EMF −2.47 to −3.52 dB; the ring's IF impedance 102 to 135 Ω (43 to 79 Ω before); nf_dsb 13.99 to 17.24 dB, open item nf_dsb_ota.
   * - 42
     - B
     - T6, the RF input match was not reported, and the specification's gain rewards a low input impedance: at tt the primary sat 9.2 dB below the source EMF, where a matched input sits 6 dB below.
     - conv prints the input impedance and return loss at the balun primary at the RF tone, and the gain from the EMF beside the gain at the primary. The redesign was chosen on both gains, the intercept and the noise together.
     - conv at every corner (signoff run signoff/downconv.toml on commit 8ca0a56): input impedance 66.2 − j28.6, 51.3 − j48.2, 50.1 − j47.1 and 66.0 − j7.9 Ω, return loss 11.6, 7.3, 7.2 and 13.5 dB at tt, ss_cold, ss_hot and ff_hot (9.9, 8.6, 8.5 and 8.0 dB before, signoff sim on commit b6c4caf); the gain from the EMF 8.82, 7.66, 6.99 and 8.54 dB, where it was 8.25, 7.59, 5.96 and 6.50 dB.
   * - 43
     - C
     - T7, drift in the documents: a placeholder in case 29, figures without a run in the design failures, the datasheet's open items and cases 7, 8, 17 and 23, cases 1 and 13 on checks that no longer exist, the "schematic" label of the sign-off with no tool item, an open item replica_reference that quoted a met figure, and a comment in layout/merge_fingers.tcl that claimed too much of the merged mismatch.
     - Case 29 holds the model's figures; every figure in those documents names its run or was restated without a number; cases 1 and 13 name what covers them now; the open item signoff_source_label records the label; replica_reference states the figure that is not met; the comment says that the width and length draws stay per instance, so the merged mismatch run is conservative.
     - The documents as they stand, read; no run covers it.
   * - 44
     - B
     - T8, the model does not compress as the transistors do: its outputs are ideal sources at v_ocm ± V(stage2)/2 with no rail, so at tt its input 1 dB compression point (one tone at LO + 40 MHz, gain from the EMF) read −5.9 dBm where the transistors read −9.4 dBm, and above −2 dBm its output folds back at the peak of the stage-2 cubic.
     - None yet: the model's TIA output is to saturate smoothly at the levels that a large-signal run of the TIA alone reaches at the corner, with no events, not built yet.
     - No run yet; open item model_compression. A make target outside CI is to compare the model's and the transistors' input P1dB at tt.
   * - 45
     - A
     - Fast, 1.08 V, 125 °C: the OTA ran out of headroom, IIP3 −1.34 dBm (model), −1.84 dBm (transistors).
     - 288 µm output stage, 28 µm loads, 0.96 mA tail.
     - model 1.94 dBm or more at five corners, ``make twotone`` at reltol 1e-4 1.92 dBm or more at six (commit 2e0dc18).
   * - 46
     - A
     - The clamp only loaded the outputs of a closed loop: the clamped IF sat 0.8 to 3.7 dB below the open one.
     - Switches across each feedback resistor.
     - clamp_hold and clamp_hold_conv at every corner (commit 6736882).
