# funring: 5.8 GHz FMCW receive downconverter

funring is a receive downconverter hard macro for a 5.8 GHz FMCW level and distance radar, on IHP SG13G2
with sg13_lv devices at 1.2 V. It turns the radar return into a differential IF near 40 MHz with an
unbiased double-balanced ring of four NMOS switches. The switches carry no DC current, so their flicker
noise stays out of the low radar IF. A resistor-loaded CML buffer drives the switch gates through coupling
capacitors, a two-stage Miller OTA with continuous-time common-mode feedback works as the IF
transimpedance amplifier (TIA) and sets the ring's DC level, and a beta-multiplier bias feeds it all. A
SystemVerilog sequencer wakes the macro from power-down and holds the IF clamped until the bias has
settled.

```
  RF 100 ohm diff --> RF balun --> RFP/RFN --+                        +--> IFP/IFN --> IF load
                      (CT floating)          |   +---------------+    |
                                             +-->| ring, 4 x NMOS |--->| TIA: two-stage Miller OTA,
  LO 50 ohm, 0 dBm -> LO balun --> CML ------>   +---------------+    | RF // CF feedback, CT CMFB,
                      (CT at VLOCM)   AC-coupled gates, rx_core       | Vocm = VDDA/3, IF clamp
                                                                      |
  clk, en --> wake_seq (SystemVerilog) --> en_bias, clamp --> ctrl --> bias (beta multiplier, rppd)
```

## Results

The figures below come from `signoff run signoff/downconv.toml` and `signoff run
signoff/rx_core.toml` on commit 8ca0a56 (2026-12-25). Every bench of the macro simulates the
drawn core from its extracted netlist, with its wiring capacitance, and the other blocks (ctrl, bias,
OTA and TIA) from their schematics with estimated wire loads, so the source column says "extracted
core". The model rows come from the Verilog-A model, fitted at each corner to block runs of the same
run. The corners are tt (1.2 V, 27 °C), ss_cold (1.08 V, −40 °C), ss_hot (1.08 V, 125 °C) and ff_hot
(1.32 V, 125 °C).

### Front end

The front end was redesigned so that every switch turns off for part of every LO cycle (Design notes,
section Front end that commutates). The table holds its targets, with the baseline before the
redesign after the slash (conv and ifbw by `signoff sim` on commit b6c4caf, noise on commit 4f626a3,
`make twotone` on commit ca794aa, the model from the CI run of 2026-12-25 on commit 2e34968). The
transistors' intercept of the redesign is from `signoff sim bench/twotone.toml twotone` at each
corner on the circuit of commit 8ca0a56.

| figure | target | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- | --- |
| conversion gain at the primary, dB | ≥ 15 | 16.20 / 17.53 | **14.73** / 16.07 | **14.17** / 15.01 | 16.50 / 16.87 |
| gain from the source EMF, dB | above the baseline | 8.82 / 8.25 | 7.66 / 7.59 | 6.99 / 5.96 | 8.54 / 6.50 |
| ring's open-circuit IF EMF against the RF EMF, dB | ≥ −9.9, within 6 dB of the ideal 1:1 ring's −3.9 | −7.49 / −12.01 | −8.15 / −10.76 | −9.04 / −13.62 | −8.26 / −15.62 |
| overlap_fraction (project row) | ≤ 0.5 | 0.25 / 0.63 | 0.20 / 0.49 | 0.38 / 1.00 | 0.38 / 1.00 |
| transistors' IIP3 at LO + 40 and LO + 41 MHz, dBm | ≥ +3 | **2.63** / 3.68 | **1.91** / 1.42 | **0.40** / 0.87 | **1.76** / 3.65 |
| model iip3_dbm (the specification), dBm | ≥ 0 | 3.12 / 3.93 | 0.90 / 1.27 | 0.57 / 1.56 | 2.56 / 3.40 |
| idd_on at tt, mA | ≤ 12 | 11.81 / 11.92 | – | – | – |
| return loss at the primary, dB | printed | 11.6 / 9.9 | 7.3 / 8.6 | 7.2 / 8.5 | 13.5 / 8.0 |
| nf_dsb at 290 K, dB | printed, with its breakdown | 13.99 / 17.66 | 14.56 / 16.40 | 17.24 / 20.98 | 14.87 / 21.30 |
| IF bandwidth on the primary, from the EMF, MHz | printed | – | 60.72, 70.76 / 42.16, 50.30 | – | – |

Figures in bold miss their target. The OTA's third order sets the intercept at the slow corners,
about 1 dB lower for each dB more IF per available power, so the redesign takes its extra IF from the
source EMF at the same feedback resistor and leaves the gain at the primary below 15 dB at the slow
corners. Three recorded attempts that reached 15 dB there each lost 2 to 3 dB of intercept (Design
failures). Both targets wait for the OTA's redesign, and `signoff/pending` lists them with their
best figures (front_end_gain_primary, front_end_iip3_transistors).

### Every row

| row | figure | limit | tt | ss_cold | ss_hot | ff_hot | source |
| --- | --- | --- | --- | --- | --- | --- | --- |
| conv_gain | conversion gain at the RF balun primary, dB | ≥ 12 | 16.20 | 14.73 | 14.17 | 16.50 | extracted core |
| (conv) | gain from the source EMF, dB | – | 8.82 | 7.66 | 6.99 | 8.54 | extracted core |
| (conv) | gain from the ring's RF pins, dB | – | 17.65 | 15.73 | 15.15 | 18.35 | extracted core |
| overlap_fraction | fraction of the LO cycle with both gate lines above the ring's level plus Vt | ≤ 0.5 | 0.25 | 0.20 | 0.38 | 0.38 | extracted core |
| core_gain (rx_core) | the core's own conversion from the enabled state, dB | ≥ 12 | 16.23 | – | 14.22 | 16.60 | extracted core |
| function_polarity | IF phase against the ring's RF and LO phases, ° | −90 to 90 | 28.4 | 32.7 | 31.3 | 24.1 | extracted core |
| function_chirp | chirp beat frequency error, % | ≤ 2 | 0.094 | – | – | – | extracted core |
| chirp_sideband | fRF − fLO at the ring in the chirp, MHz | ≥ 0 | +40.0 | – | – | – | extracted core |
| iip3 | in-band IIP3, tones at LO + 40 and LO + 41 MHz, −20 dBm each, dBm | ≥ 0 | 3.12 | 0.90 | 0.57 | 2.56 | model |
| (model) | slope of the model's products between −25 and −20 dBm, dB/dB | – | 2.97 | 3.02 | 2.98 | 2.92 | model |
| (model) | the transistors' IIP3 at the comparison tones, LO + 40 and LO + 60 MHz, dBm | – | 3.02 | 0.93 | 0.36 | 2.29 | extracted core |
| model_iip3_agreement | model against the transistors on IIP3 at the comparison tones, dB | ≤ 1.5 | 0.28 | 0.60 | 0.15 | 0.20 | model, extracted core |
| model_agreement | model against the transistors on conversion gain, same two-tone, dB | ≤ 1 | 0.52 | 0.46 | 0.89 | 0.72 | model, extracted core |
| model_phase_agreement, model_sign | model's IF phase against the transistors', ° | ≤ 30, ≤ 90 | 3.2 | 6.0 | 2.3 | 1.2 | model, extracted core |
| lo_rf_isolation | LO to RF isolation, dB | ≥ 35 | 115.2 | 114.8 | 117.6 | 112.6 | extracted core |
| lo_rf_isolation_mismatch | worst of 30 fixed-seed mismatch samples, dB | ≥ 35 | 49.5 | – | – | – | extracted core |
| (iso) | untrimmed IF offset over the same 30 samples, mean and sigma, mV | – | −0.2, 7.8 | – | – | – | extracted core |
| idd_on | enabled supply current, LO running, mA | ≤ 14 | 11.81 | – | – | – | extracted core |
| idd_pd | power-down supply current, µA | ≤ 10 | – | – | – | 4.68 | extracted core |
| wake_clamp | clamp release after enable, ns | ≤ 1000 | – | 675 | – | – | extracted core |
| wake_cm | IF common-mode error at 1 µs, mV | ≤ 10 | – | 0.000 | – | – | extracted core |
| wake_bias | supply current error at 1 µs, % | ≤ 2 | – | 0.000 | – | – | extracted core |
| wake_settled_cm | settled IF common mode against VDDA/3, mV | ≤ 30 | – | 4.55 | – | – | extracted core |
| release_clocks_conv | clamp release in clocks of 20 ns, LO running | 33 to 35 | 33.75 | 33.75 | 33.75 | 33.75 | extracted core |
| release_clocks_wake | clamp release in clocks of 20 ns, LO idle | 33 to 35 | – | 33.75 | – | – | extracted core |
| release_bias_conv | supply current error when the clamp opens, LO running, % | ≤ 2 | 0.019 | 0.491 | 0.003 | 0.005 | extracted core |
| release_cm_conv | IF common-mode error when the clamp opens, LO running, mV | ≤ 10 | 0.32 | 0.25 | 0.11 | 0.20 | extracted core |
| release_bias_wake | supply current error when the clamp opens, LO idle, % | ≤ 2 | – | 0.003 | – | – | extracted core |
| release_cm_wake | IF common-mode error when the clamp opens, LO idle, mV | ≤ 10 | – | 0.007 | – | – | extracted core |
| tia_dm_stability | TIA differential phase margin, worst of three source states, ° | ≥ 45 | 65.8 | 59.8 | 68.6 | 73.6 | held phase |
| tia_cm_stability | TIA common-mode phase margin, ° | ≥ 45 | 82.9 | 80.0 | 82.9 | 81.1 | held phase |
| swing_loop_stability | phase margin of the CML swing-reference loop, ° | ≥ 45 | 62.2 | 64.6 | 68.4 | 60.6 | schematic |
| bias_startup | bias start-up to 2%, ns | ≤ 1000 | 39.0 | 47.4 | 49.9 | 34.7 | schematic |
| injector_off | start-up injector current after settling, µA | ≤ 0.2 | 0.00041 | 1.1e-06 | 0.0035 | 0.05 | schematic |
| operating_point_loop, operating_point_iso | transient-op fallbacks in loop and iso | 0 | 0 | 0 | 0 | 0 | – |
| lo_path_sign, rf_balun_sign, lo_balun_sign | signs of the CML and both balun models | 1 | 1 | 1 | 1 | 1 | extracted core, models |
| rf_balun_coupling, lo_balun_coupling | primary to whole secondary coupling of the balun models | 0.800 ± 0.005 | 0.800 | – | – | – | models |
| rf_balun_q, lo_balun_q (and secondaries) | Q of the balun windings at 5.8 GHz | 10 ± 0.2 | 10.0 | – | – | – | models |
| held_gain_agreement | held-phase gain from the ring's RF pins, times 2/π, against a conversion from the same pins in the same deck, dB | ≤ 1 | 0.37 | 0.15 | 0.24 | 0.09 | held phase, estimate |
| noise_gain_agreement | gain from a small source in series with one OTA input to the IF output, running ring against held copy, dB | ≤ 1 | 0.11 | 0.02 | 0.12 | 0.08 | held phase, estimate |
| (noise) | impedance that the running ring shows at its IF pins, 40 MHz, real part, Ω | – | 119.7 | 135.2 | 127.2 | 102.0 | extracted core |
| nf_dsb (stretch) | DSB noise figure at 290 K, an estimate from held-phase .noise referred through the same deck's conversion, dB | ≤ 12 | **13.99** | **14.56** | **17.24** | **14.87** | held phase, estimate |
| (noise) | share of the output noise at 40 MHz from the OTA input pair | – | 0.63 | 0.63 | 0.66 | 0.65 | held phase, estimate |
| if_bandwidth (stretch) | IF −3 dB bandwidth of the converted response against LO + 5 MHz, on the primary, MHz | ≥ 60 | – | 60.72 | – | – | extracted core |
| gate_overdrive (stretch) | peak switch gate overdrive, V | ≥ 0.25 | 0.337 | 0.254 | 0.307 | 0.427 | extracted core |
| logic_bench, logic_reset | mismatches against the sequencer's reference model, unknown outputs after reset | 0 | 0, 0 | – | – | – | RTL |
| flow_routed, flow_setup, flow_hold | sequencer flow: route violations, worst setup and hold slack of slow and fast, ns | 0, ≥ 0 | 0, 5.13, 0.14 | – | – | – | flow reports |

Figures in bold miss their row. nf_dsb and if_bandwidth are stretch rows, which gate nothing. The
noise figure is set by the OTA: its input pair gives 63 to 66% of the output noise at 40 MHz, its
loads 15 to 20%, the switches 6 to 7% and the source 6 to 9%. Ahead of the OTA, the ring's
open-circuit IF EMF sits 3.6 to 5.1 dB below an ideal ring's behind a lossless 1:1 balun, and the
balun's own open-circuit EMF 2.5 to 3.5 dB below the source's. The IF bandwidth is read against the
RF balun primary, whose voltage rises with the IF as the TIA's input impedance rises, so it falls 3
dB at 60.72 MHz where the response from the EMF falls 3 dB at 70.76 MHz (ifbw at ss_cold).

The LO reaches RF through the drawn array's wiring. In the merged extraction (`make couplings`, below)
lop couples 5.884 fF to RFP and 5.933 fF to RFN, and lon 5.846 and 5.895 fF, so the LO's
differential drive meets equal and opposite couplings and its differential path, (lop to RFP − lop
to RFN) − (lon to RFP − lon to RFN), is below 0.001 fF. The isolation at every corner (112.6 to
117.6 dB) is then set by what is left: the small common-mode differences of those couplings, and the
ring's own balance. Mismatch between the switches unbalances the ring, and the worst of the 30
mismatch samples reads 49.5 dB at tt; the two worst samples (4 and 30) have the two largest IF
offsets, −17.2 and 17.6 mV. The loop, swing and
start benches hold parts of the macro on their own and use the schematics.

### Runs outside CI

These were run with the make targets or benches named, on the extracted core of commit 8ca0a56.

The transistors' two-tone (`signoff sim bench/twotone.toml twotone --corner <corner>`, the bench of
`make twotone`, one corner at a time; the whole macro on transistors, tones at LO + 40 and LO + 41
MHz, a 1 µs window after 400 ns). The model's figure is from the sign-off run above.

| figure | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- |
| transistors' IIP3 at −20 dBm per tone, dBm | 2.63 | 1.91 | 0.40 | 1.76 |
| transistors' IIP3 at −25 dBm per tone, dBm | 3.66 | 3.54 | 1.11 | 2.90 |
| slope of the products, dB/dB (stretch 2.7 to 3.3) | **3.58** | **3.72** | **3.31** | **3.55** |
| the model's iip3_dbm at −20 dBm per tone, dBm | 3.12 | 0.90 | 0.57 | 2.56 |

The products rise 3.31 to 3.72 dB/dB between −25 and −20 dBm at every corner, above the 3 dB/dB of
a pure third order (open item twotone_slope). The switches now pass through threshold twice in every
LO cycle, where the signal modulates their conductance by more than a cubic, so the intercept read at
−20 dBm is the lower of the two levels. Against the baseline (`make twotone` on commit ca794aa: 3.68,
1.42, 0.87 and 3.65 dBm) the intercept at −20 dBm fell 0.5 to 1.9 dB at tt, ss_hot and ff_hot and rose
0.5 dB at ss_cold. The model reads within 1.01 dB of the transistors at every corner at these tones:
1.01 dB low at ss_cold and 0.17 to 0.80 dB high at the others.

`make mismatch` (ten fixed seeds at ss_cold, the conversion bench): every seed met conv_gain.

| figure | mean | sigma | worst |
| --- | --- | --- | --- |
| gain_db, dB | 14.59 | 0.38 | 14.15 |
| gate bias above Vocm + Vt, V | 0.046 | 0.008 | 0.035 |
| overlap fraction | 0.207 | 0.025 | 0.236 |
| gate_overdrive, V | 0.251 | 0.011 | 0.238 |
| IF offset, mV | 4.5 | 11.6 | 24.0 |

The switches now turn off, so a switch's threshold mismatch moves the gain more than before (sigma
0.38 dB against 0.16 dB on commit a1e5353). Six of the ten seeds read a gate_overdrive below its
0.25 V stretch row (open item replica_reference).

`make crossings` ran the core, loop, start and idd_pd benches at slow and cold (1.08 V, −40 °C), fast
devices hot at low supply (1.08 V, 125 °C), slow devices with fast passives (1.08 V, 125 °C) and fast
devices with slow passives (1.32 V, −40 °C). Every block worked and every row was met. The worst
figures were a conversion gain of 14.36 dB (fast, hot, 1.08 V), a TIA differential margin of 59.8°
(slow, cold), a common-mode margin of 72.3° (slow with fast passives), a start-up of 53.8 ns and 4.28
µA in power-down (fast, hot, 1.08 V). The core's overlap fraction stayed at 0.21 to 0.39 there.

`make couplings` reads the wiring capacitance of the LO and CML nets and the four LO-to-RF couplings
from the merged extraction. The LO's differential coupling into RF is (lop to RFP − lop to RFN) −
(lon to RFP − lon to RFN). On commit e7666f9 it was 0.76 fF, because the array mirrored with LO+,
LO− and RFP, RFN exchanged together, and this path set the extracted core's isolation near 76 dB.
The left half of the array now carries its RF buses in the mirrored order, so the mirror that takes
the LO+ tracks onto the LO− tracks keeps RFP on RFP, and every LO track runs to the far edge of its
last column.

| figure, fF | commit e7666f9 | commit 8ca0a56 |
| --- | --- | --- |
| lop, lon | 74.4, 77.1 | 66.7, 66.7 |
| cmlp, cmln | 61.1, 52.9 | 61.0, 52.7 |
| lop to RFP, lop to RFN | 7.513, 7.128 | 5.884, 5.933 |
| lon to RFP, lon to RFN | 6.992, 7.371 | 5.846, 5.895 |
| differential path | 0.764 | 0.000 |

`make flow` (commit e7666f9) placed the sequencer's 50 cells (960 µm², 28% of the core), read 0 route
violations, 5.13 ns of setup slack and 0.14 ns of hold slack, and took 61 s.

## Blocks

| block | file | ports |
| --- | --- | --- |
| ring | `spice/ring.spice` | RFP RFN IFP IFN LOP LON VSS |
| LO buffer | `spice/lobuf.spice` | INP INN OUTP OUTN IBIAS EN ENB VDDA VSS |
| core (ring, LO buffer, gate coupling and bias) | `spice/rx_core.spice` | RFP RFN IFP IFN LOIP LOIN IBLO EN ENB VDDA VSS |
| OTA | `spice/ota.spice` | INP INN OUTP OUTN VOCM IB1 IB2 EN ENB VDDA VSS |
| TIA | `spice/tia.spice` | INP INN OUTP OUTN IB1 IB2 EN ENB CLAMP VDDA VSS |
| bias | `spice/bias.spice` | EN ENB IBLO IB1 IB2 VLOCM VDDA VSS |
| control buffers | `spice/ctrl.spice` | EN_IN CLAMP_IN EN ENB CLAMP CLAMPB VDDA VSS |
| top level | `spice/downconv.spice` | RFP RFN LOIP LOIN IFP IFN EN_IN CLAMP_IN VLOCM VDDA VSS |
| balun model (testbench only) | `spice/balun.spice` | P1 P2 S1 SCT S2 |
| wake-up sequencer | `rtl/wake_seq.sv` | pins_in = {rst_n, en, clk}, pins_out = {ready, clamp, en_bias} |

The circuits in `spice/` are hand-written. Every block has an active-high EN and its complement
ENB, both made by the control buffers.

## Using it

`signoff` is the sign-off command that this project needs and does not contain; it is installed on the
project's machines (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has failures, all of them on the list of open items in `signoff/pending`, and CI
prints that list.

A new user runs `make conv` and then `make test`.

| command | what it does |
| --- | --- |
| `make conv` | draws and extracts the core where needed, builds the sequencer and the model, and converts a 5.8 GHz tone at typical, printing the conversion gain |
| `make test` | the whole check: build, layout, measurement tests, datasheet generator tests, model tests, rule measurement tests, `signoff run` on every configuration in `signoff/`, and the open items |
| `make layout` | draws the core with Magic into `build/layout/rx_core.gds` and extracts it |
| `make layout-png` | redraws `doc/rx_core_layout.png` from that GDS |
| `make rules` | measures the layout rule margins of the drawn core and fails on a negative one |
| `make rules-test` | the known-answer tests of the rule measurement, and the test of what the kit's deck finds beside one and two wide lines |
| `make couplings` | the wiring capacitance of the LO and CML nets and the LO-to-RF couplings of the extracted core |
| `make model-test` | the model's tests: known answers of the fits and of the two-tone measurement, the closed-form gain, the swapped LO |
| `make twotone` | the transistors' two-tone at LO + 40 and LO + 41 MHz at every corner, at −20 and −25 dBm per tone (outside CI) |
| `make mismatch` | conv at ss_cold over ten fixed mismatch seeds, with the spread of its figures (outside CI) |
| `make crossings` | the core, loop, start and idd_pd benches at the crossings of the ranges (outside CI) |
| `make if-sweep` | the core bench at 20, 40, 60 and 80 MHz IF at ss_cold (outside CI) |
| `make flow` | the sequencer through the stock OpenROAD flow in `build/flow`, printing its route violations and worst slacks |
| `make datasheet RUN=build/signoff/downconv RUN_NAME='...'` | writes the figure tables of the datasheet from a whole sign-off run and the core's run beside it |
| `make plots RUN_NAME=... SPECTRUM=... SPECTRUM_NAME=...` | redraws the datasheet's plots with gnuplot from a run and a two-tone spectrum file (outside CI) |

CI runs `.ci/run`, which installs Tcl, make and patch from Debian and runs `make conv` and then
`make test`. It needs ngspice 45 with d_cosim and its Icarus shim `ivlng.vpi`, Icarus Verilog, the IHP
SG13G2 kit under `$PDK_ROOT`, `signoff`, OpenVAF, Magic and KLayout, the stock OpenROAD flow at
`$FLOW_HOME` with OpenROAD and Yosys (with `read_slang`), and the klayout module in the machine's
Python (`$PYTHON_EXE`), which come with the machine.

## Documents

| document | contents |
| --- | --- |
| Datasheet | what the macro does, its pins, operating conditions, figures, plots and open items |
| Design notes | the gate drive, the sign convention, the drawn core and its couplings, the layout rule measurement, the sequencer's flow and logic bench, the Verilog-A model and its fits, and the benches of the converting circuit |
| Design review | the faults found in the plan and in the design as built, each with its fix and the run that covers it |
| Design failures | the failures met while designing, with their causes and fixes |

They are in `doc/`.

## Layout of the project

| folder | contents |
| --- | --- |
| `spice/` | one block a file |
| `bench/` | ngspice testbenches, the port models, the sequencer's d_cosim wrapper, and the model bench with its decks (`bench/model/`) |
| `rtl/` | the wake-up sequencer |
| `model/` | the Verilog-A model of the ring and TIA |
| `flow/` | the sequencer's flow script, design configuration, SDC and hooks, and the reader of its figures |
| `layout/` | the Magic script of the core, the KLayout scripts that finish its GDS and draw its picture, the finger merge of its extraction, and the layout rule measurement |
| `meas/` | Tcl measurements (tone amplitude and phase by DFT, with a Hann window where a record drifts, two-tone intercepts, the model's fits, the converted IF bandwidth, beat frequency, isolation, operating-point fallbacks, spread over mismatch samples), run after the benches |
| `tests/` | the measurement tests (`tests/meas.tcl`, `tests/ifbw.tcl`, `tests/operating_point.tcl`, `tests/logic_output.tcl`, `tests/net_caps.tcl`), the tests of the flow's figure reader (`tests/flow_figures.tcl`) and of the datasheet generator (`tests/datasheet.tcl`), with their input cases in `tests/cases/`, written for them; the model's tests (`tests/model.tcl`); the sequencer's logic bench and reset test (`tests/logic/`); the rule measurement tests and the test of the kit's wide-line check, which draw their layouts when they run; and the planted faults |
| `signoff/` | the configuration, the copy of the locked limits and the open items |
| `doc/` | the datasheet with its generated figure tables and plots and the scripts that make them, the design notes, the design review and the design failures |
