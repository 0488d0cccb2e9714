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

The figures below come from the CI run of 2026-12-25 on commit 78e5c66 (`.ci/run` on a clean clone
with an empty HOME: `signoff run signoff/downconv.toml` 375 s, `signoff run signoff/rx_core.toml`
59 s, CI 521 s on 8 cores). Every bench of the macro simulates the drawn core from its extracted
netlist, with its wiring capacitance, and the other blocks (ctrl, bias, OTA and TIA) from their
schematics with estimated wire loads, so the source column says "extracted core". The corners are tt
(1.2 V, 27 °C), ss_cold (1.08 V, −40 °C), ss_hot (1.08 V, 125 °C) and ff_hot (1.32 V, 125 °C).

The figures were copied by hand (not generated) from `build/signoff/downconv/spec/values.csv` and
`build/signoff/rx_core/spec/values.csv` of that run and rounded. The rows in brackets come from the
benches' own logs of the same run (`conv/*/post.log`, the 30 `iso/tt_sample_*/post.log` through
`meas/spread.tcl`, `noise/*/run.log`). The downconverter run ended SIGNOFF OPEN, and its only failures
are the model, logic bench and flow rows, which are not built yet and stand in `signoff/pending`. The
core's own run ended SIGNOFF PASS. A dash is a corner that the row does not ask for.

| row | figure | limit | tt | ss_cold | ss_hot | ff_hot | source |
| --- | --- | --- | --- | --- | --- | --- | --- |
| conv_gain | conversion gain at the RF balun primary, dB | ≥ 12 | 17.55 | 16.12 | 15.04 | 16.87 | extracted core |
| (conv) | gain from the source EMF, dB | – | 8.27 | 7.63 | 5.98 | 6.49 | extracted core |
| (conv) | gain from the ring's RF pins, dB | – | 19.93 | 17.66 | 16.79 | 20.07 | extracted core |
| core_gain (rx_core) | the core's own conversion from the enabled state, dB | ≥ 12 | 17.56 | – | 15.13 | 16.92 | extracted core |
| function_polarity | IF phase against the ring's RF and LO phases, ° | −90 to 90 | 38.5 | 43.0 | 41.3 | 32.3 | extracted core |
| function_chirp | chirp beat frequency error, % | ≤ 2 | 0.124 | – | – | – | extracted core |
| chirp_sideband | fRF − fLO at the ring in the chirp, MHz | ≥ 0 | +40.0 | – | – | – | extracted core |
| lo_rf_isolation | LO to RF isolation, dB | ≥ 35 | 76.6 | 75.3 | 77.0 | 77.8 | extracted core |
| lo_rf_isolation_mismatch | worst of 30 fixed-seed mismatch samples, dB | ≥ 35 | 45.2 | – | – | – | extracted core |
| (iso) | untrimmed IF offset over the same 30 samples, mean and sigma, mV | – | 3.2, 13.5 | – | – | – | extracted core |
| idd_on | enabled supply current, LO running, mA | ≤ 14 | 11.92 | – | – | – | extracted core |
| idd_pd | power-down supply current, µA | ≤ 10 | – | – | – | 4.74 | extracted core |
| wake_clamp | clamp release after enable, ns | ≤ 1000 | – | 675 | – | – | extracted core |
| wake_cm | IF common-mode error at 1 µs, mV | ≤ 10 | – | 0.000 | – | – | extracted core |
| wake_bias | supply current error at 1 µs, % | ≤ 2 | – | 0.000 | – | – | extracted core |
| wake_settled_cm | settled IF common mode against VDDA/3, mV | ≤ 30 | – | 4.55 | – | – | extracted core |
| release_clocks_conv | clamp release in clocks of 20 ns, LO running | 33 to 35 | 33.75 | 33.75 | 33.75 | 33.75 | extracted core |
| release_clocks_wake | clamp release in clocks of 20 ns, LO idle | 33 to 35 | – | 33.75 | – | – | extracted core |
| release_bias_conv | supply current error when the clamp opens, LO running, % | ≤ 2 | 0.013 | 0.529 | 0.007 | 0.006 | extracted core |
| release_cm_conv | IF common-mode error when the clamp opens, LO running, mV | ≤ 10 | 9.53 | 2.03 | 0.55 | 8.69 | extracted core |
| release_bias_wake | supply current error when the clamp opens, LO idle, % | ≤ 2 | – | 0.003 | – | – | extracted core |
| release_cm_wake | IF common-mode error when the clamp opens, LO idle, mV | ≤ 10 | – | 0.007 | – | – | extracted core |
| tia_dm_stability | TIA differential phase margin, worst of three source states, ° | ≥ 45 | 69.6 | 59.9 | 77.8 | 95.1 | schematic |
| tia_cm_stability | TIA common-mode phase margin, ° | ≥ 45 | 82.6 | 79.8 | 82.7 | 81.0 | schematic |
| swing_loop_stability | phase margin of the CML swing-reference loop, ° | ≥ 45 | 62.2 | 64.6 | 68.4 | 60.6 | schematic |
| bias_startup | bias start-up to 2%, ns | ≤ 1000 | 39.0 | 47.4 | 49.9 | 34.7 | schematic |
| injector_off | start-up injector current after settling, µA | ≤ 0.2 | 0.0004 | 0.000001 | 0.0035 | 0.050 | schematic |
| operating_point_loop, operating_point_iso | transient-op fallbacks in loop and iso | 0 | 0 | 0 | 0 | 0 | – |
| lo_path_sign, rf_balun_sign, lo_balun_sign | signs of the CML and both balun models | 1 | 1 | 1 | 1 | 1 | extracted core, models |
| rf_balun_coupling, lo_balun_coupling | primary to whole secondary coupling of the balun models | 0.800 ± 0.005 | 0.800 | – | – | – | models |
| rf_balun_q, lo_balun_q (and secondaries) | Q of the balun windings at 5.8 GHz | 10 ± 0.2 | 10.0 | – | – | – | models |
| held_gain_agreement | held-phase gain × 2/π against a conversion in the same deck, both from the ring pins, dB | ≤ 1 | 0.25 | 0.33 | 0.13 | 0.60 | extracted core, estimate |
| nf_dsb (stretch) | DSB noise figure, an estimate from held-phase .noise, dB | ≤ 12 | 11.33 | 11.21 | 13.69 | 15.65 | extracted core, estimate |
| if_bandwidth (stretch) | IF −3 dB bandwidth, held phase, MHz | ≥ 60 | – | 79.4 | – | – | extracted core, estimate |
| gate_overdrive (stretch) | peak switch gate overdrive, V | ≥ 0.25 | 0.362 | 0.267 | 0.337 | 0.469 | extracted core |
| iip3 | in-band IIP3, dBm | ≥ 0 | not measured: the model is not built yet | | | | – |
| model_agreement | model against transistors, dB | ≤ 1 | not measured: the model is not built yet | | | | – |
| logic_bench, logic_reset | sequencer logic bench and reset test | 0 | not measured: not built yet | | | | – |
| flow_routed, flow_setup, flow_hold | sequencer flow: route violations, worst setup and hold slack of slow and fast, ns | 0, ≥ 0 | 0, 5.08, 0.10 | – | – | – | flow reports, not in that CI run (section Sequencer flow) |

The isolation fell from about 123 dB on the schematic to about 76 dB on the extracted core, because
the drawn LO lines are not exactly equal (lop 74.4 fF, lon 77.1 fF). The loop, swing and start benches
hold parts of the macro on their own and use the schematics. The noise figure misses its stretch row
at ss_hot and ff_hot, where the overlap of the switches loads the TIA inputs (open item
nf_dsb_overlap).

### Runs outside CI

These were run once with the make targets named, on the extracted core.

`make mismatch` (commit a1e5353, ten fixed seeds at ss_cold, the conversion bench): every seed met
conv_gain.

| figure | mean | sigma | worst |
| --- | --- | --- | --- |
| gain_db, dB | 16.00 | 0.16 | 15.73 |
| gate bias above Vocm + Vt, V | 0.100 | 0.007 | 0.092 |
| overlap fraction | 0.485 | 0.025 | 0.528 |
| gate_overdrive, V | 0.266 | 0.009 | 0.254 |
| IF offset, mV | 1.8 | 11.8 | 27.0 |

`make crossings` (commit a1e5353) ran the core, loop, start and idd_pd benches at slow and cold
(1.08 V, −40 °C), fast devices hot at low supply (1.08 V, 125 °C), slow devices with fast passives
(1.08 V, 125 °C) and fast devices with slow passives (1.32 V, −40 °C). Every block worked and every
row was met. The worst figures were a conversion gain of 14.6 dB (fast, hot, 1.08 V), a TIA
differential margin of 59.9° (slow, cold), a common-mode margin of 72.5° (slow with fast passives),
a start-up of 53.8 ns and 4.29 µA in power-down (fast, hot, 1.08 V).

The core bench at ss_cold swept over the IF (the command of `make if-sweep`, on commit b89a7b5) gave a conversion gain of 18.74, 16.81,
14.95 and 13.33 dB at 20, 40, 60 and 80 MHz IF, so the converted IF falls 3 dB from its 20 MHz value
near 50 MHz, below the 79 MHz that the held-phase bandwidth bench estimates.

With the wiring stand-in that the core's first budget used (60 fF on each gate line, 50 fF on each CML
output, 30 fF on the ring's LO nets), conv at ss_hot read 14.57 dB on the schematic of commit 41d69f1,
before the core was drawn.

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

Every block has an active-high EN and its complement ENB, both made by the control buffers. The ENB
port is an addition to the first plan, because the power-down switches need both polarities and we
would rather not build an inverter into every block. The circuits in `spice/` are hand-written. The
long divider legs of `spice/bias.spice` are single bent rppd, and only the CML swing reference stays a
string of 35 separate units of the LO buffer's load.

The switch gates are AC-coupled. The first cut drove them straight from the CML outputs, and then the
gate can never rise above VDDA while the switch source sits at VDDA/3, which left every switch off for
half the LO cycle at ss_cold (`doc/failures.rst` has the numbers). The gate lines are now biased through
4 kΩ from a replica of one switch unit whose source sits at VDDA/3, so the gate mean follows Vocm + Vt
at every corner. In power-down the gate bias waits at VDDA, so that it settles quickly at enable. The
CML loads are two 160 Ω units a side with a 6.5 mA tail at typical, because the output pole of a
single unit left only 0.13 V of LO fundamental at the gates (`doc/failures.rst`). The LO balun's centre tap (VLOCM) moved from 0.7·VDDA to 0.85·VDDA for CML tail headroom.

## Sign convention

LO, RF and IF are positive when the P net is above the N net. The conversion bench takes the RF phase at
RFP − RFN, the LO phase at the switch gates and the IF phase at the outputs, each by a DFT over whole
periods, and prints θ = φRF − φLO − φIF as `if_phase_deg`. It holds only the lag of the ring and the TIA
(32° to 43° over the corners), and a swapped ring, TIA or IF connection reads near 180°. The LO path's sign comes from a
DC step through the CML, and each balun model's polarity from a step at its primary (P1 and S1 dotted).
The chirp bench prints θ against the product of RF and LO at the ring, and the sign of fRF − fLO.

## Drawn core

The core `rx_core` (ring, CML LO buffer, gate coupling and gate bias) is drawn by
`layout/rx_core.tcl`, which places the kit's Magic device generators and wires them. Every device
size is a variable at the top of the script and the placement follows from the sizes. Magic
leaves the rppd implant block (EXTBlock) out of its GDS, so `layout/extblock.py` adds it. The
core is signed off on its own by `signoff/rx_core.toml`: DRC, LVS, the extracted netlist, a planted
layout fault and its conversion gain with the rest of the macro around it (bench `core`).

![rx_core layout, drawn by make layout-png](doc/rx_core_layout.png)

The sixteen switch units stand in a 4 × 4 common-centroid array inside a ring of dummy units,
whose gates, sources and drains are tied to the substrate ring. The array is its own mirror
image with LO+ and LO−, and RFP and RFN, exchanged. Each row's gates reach a TopMetal1 LO trunk
on their side through a track in the channel above the row, and the trunks join the coupling
caps beside the array. RF and IF leave at the top on Metal4.

Below the array, one row holds the CML input pair (a single finger row in the order ABBA, with
end dummies) between its loads, which are interleaved in the same order. The gate bias resistors
stand at the two ends of that row, under the LO trunks. The tail mirror, the footers and the gate
bias replica follow in rows of their own, wired through Metal5 channels between the rows and
Metal4 spines on the left, where LOIP, LOIN, IBLO, EN, ENB, VDDA and VSS leave at the bottom. The
hold caps of the tail mirror gate and of gbias sit below the right coupling cap.

Every simulation of the macro uses the extracted core. Magic extracts each finger as a device (889
of them), which made the benches six times slower, so `layout/merge_fingers.tcl` writes fingers that
are equal in every respect as one device with m. On the core bench at ss_hot this reads 15.114 dB
against 15.110 dB for Magic's own netlist. The wiring capacitance of the nets that cost conversion
gain, summed over every capacitor on the net in that netlist:

| net | wiring capacitance, fF |
| --- | --- |
| lop | 74.4 |
| lon | 77.1 |
| cmlp | 61.1 |
| cmln | 52.9 |

The core measures 25217 µm² (signoff's rx_core.area_um2).

## Sequencer flow

The wake-up sequencer is placed and routed by the kit's stock OpenROAD flow (ORFS at `$FLOW_HOME`,
platform ihp-sg13g2 with sg13g2_stdcell). `flow/flow.tcl` empties `build/flow`, runs the whole flow
there from synthesis to the final GDS, and exits with 0 only when the final database, GDS, netlist,
SDC and report exist. The make output goes to `build/flow/flow.log`, and nothing is written outside
`build/flow`. `flow/figures.tcl` then reads the figures from the flow's own reports and prints
them, or exits with 1 and prints none if a report or a section of it is missing or does not parse.

| file | contents |
| --- | --- |
| `flow/config.mk` | the design configuration |
| `flow/wake_seq.sdc` | the constraints |
| `flow/tracks.tcl`, `flow/fastroute.tcl` | routing tracks on the cells' grid (0.48 µm in x, 0.42 µm in y on Metal1 to Metal5), routing layers and a global routing adjustment of 0.3 |
| `flow/clock_names.tcl` | renames the clock tree's buffers and nets without brackets once the tree is built (Design failures, section Clock tree missing from the final timing of the sequencer) |
| `flow/figures.tcl` | reads the figures |

The flow repairs and times two corners, slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C), with a
hold margin of 0.1 ns. The SDC derates cell and net delays by 5% (early 0.95, late 1.05). The clock
tree has leaf clusters of at most 8 sinks and buffers every 100 µm, because the Liberty fanout limit
of 8 binds the clock too. Fill cells are sg13g2_fill_1 to _8, without decap cells. The core is
60 µm square in a 95 µm die, the smallest round size that the stock power grid's TopMetal straps
fit, so the 37 cells (748 µm²) fill about a fifth of it.

The SDC puts a 20 ns clock on pins_in[0] (the clk bit of {rst_n, en, clk}) with 0.2 ns of setup
and 0.05 ns of hold uncertainty. The outputs drive the control buffers of the analog blocks, and
keep 4 ns (a fifth of the period) for that wiring. The raw enable and reset are asynchronous to the
clock. They carry no hold check and a 10 ns bound without clock latency, which keeps their wiring
short. Only the first synchroniser stage samples the raw enable (it also gates ready straight to the
outputs), and at reset release every other register already holds its reset value at D, so a release
close to a clock edge is harmless.

| figure | read from |
| --- | --- |
| `route_violations` | the last violation count of the detailed route in `logs/.../5_2_route.log`, after the router's completion line, checked against the violations listed in `reports/.../5_route_drc.rpt` |
| `setup_slack_ns` | the worst slack of section "finish report_checks -path_delay max" of `reports/.../6_finish.rpt`, checked against its "report_worst_slack" |
| `hold_slack_ns` | the worst slack of section "finish report_checks -path_delay min" of the same report |

The final report times the routed block with its extracted parasitics at both corners at once, so
each figure is the worse of slow and fast. `make flow` runs both scripts, and the sign-off bench
`flow` runs them with no corners, because the flow times its own. `signoff sim signoff/downconv.toml
flow` read 0 route violations, 5.08 ns of setup slack and 0.10 ns of hold slack, and the flow took
62 s (two threads). The worst setup path is the reset's bound to ready (pins_in[2] to pins_out[0],
slow), and the worst clocked one has 14.71 ns. The worst hold path runs from en_sync to en_hold at
fast, where the flow's hold repair left its 0.1 ns margin. The stock flow's `make drc` with the
platform's minimal deck, run once on that result, reported only the global density rules, because
the block gets no metal fill of its own.

## Using it

`signoff` is the sign-off command that this project needs and does not contain; it is installed on the
project's machines (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has failures, all of them on the list of open items in `signoff/pending`, and CI
prints that list.

| command | what it does |
| --- | --- |
| `make conv` | builds the sequencer and converts a 5.8 GHz tone at typical, printing the conversion gain |
| `make layout` | draws the core with Magic into `build/layout/rx_core.gds` |
| `make layout-png` | redraws `doc/rx_core_layout.png` from that GDS |
| `make rules` | measures the layout rule margins of the drawn core and fails on a negative one |
| `make rules-test` | the known-answer tests of the rule measurement |
| `make mismatch` | conv at ss_cold over ten fixed mismatch seeds, with the spread of its figures (outside CI) |
| `make if-sweep` | the core bench at 20, 40, 60 and 80 MHz IF at ss_cold (outside CI) |
| `make crossings` | the core, loop, start and idd_pd benches at the crossings of the ranges (outside CI) |
| `make flow` | the sequencer through the stock OpenROAD flow in `build/flow`, printing its route violations and worst slacks |
| `make test` | the whole check: build, layout, measurement tests, rule measurement tests, `signoff run` on every configuration in `signoff/`, and the open items |

CI runs `.ci/run`, which installs Tcl and make from Debian and calls `make test`. It needs ngspice 45
with d_cosim and its Icarus shim `ivlng.vpi`, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`,
`signoff`, the stock OpenROAD flow at `$FLOW_HOME` with OpenROAD and Yosys (with `read_slang`), and
the klayout module in the machine's Python (`$PYTHON_EXE`), which come with the machine.

## Layout rule margins

Besides the kit's DRC, we measure two groups of the kit's layout rules with our own script,
`layout/rule_margins.py`. LU.b (section 7.2) asks that every part of an N+ Activ area in PWell lies
within 20 µm of a pSD substrate tie in PWell. M1.e, M1.f, M2.e to M5.e, M2.f to M5.f (sections 5.16
and 5.17) and TM2.bR (section 5.25) set the space beside a wide line over a long parallel run. The
script takes the layer numbers from the kit's KLayout layer properties and the rule values from the
kit's DRC rule table, derives the wells, ties and wide lines as the kit's deck does, and flattens the
layout. For example, `$PYTHON_EXE layout/rule_margins.py build/layout/rx_core.gds` prints:

| figure | meaning |
| --- | --- |
| `lub_distance_um` | largest distance from any point of an N+ area to the nearest tie |
| `lub_margin_um` | the LU.b limit less that distance |
| `lub_nearest_distance_um` | the same, from the nearest point of the worst N+ area, which is all the kit's deck checks |
| `m1_e_space_um`, `m1_e_limit_um`, `m1_e_margin_um` | smallest space beside a wide Metal1 line over a run above 1 µm, the limit and the margin (likewise for each rule) |
| `wide_space_margin_um` | smallest margin of all wide-line rules |
| `worst_margin_um` | smallest margin of all |

Each worst place is printed in µm on its own line. A rule that finds no wide line, or no neighbour
within twice its limit, prints a plain line instead of figures. The script exits with 2 when it cannot
measure (a missing or unreadable file, no single top cell, N+ areas without any tie, a layer missing
from the layer map), and `--check` makes it exit with 1 when a margin is negative.

The LU.b distance is found by growing the ties by a polygon inscribed in a disc, so it reads at most
0.002 µm above the true distance. The wide-line check runs unshielded, because the kit's deck, shielded
as written, finds no fault at all in KLayout 0.30 (the wide part shares its edges with the metal).

## Layout of the project

| folder | contents |
| --- | --- |
| `spice/` | one block a file |
| `bench/` | ngspice testbenches, the port models and the sequencer's d_cosim wrapper |
| `rtl/` | the wake-up sequencer |
| `flow/` | the sequencer's flow script, design configuration, SDC and hooks, and the reader of its figures |
| `layout/` | the Magic script of the core, the KLayout scripts that finish its GDS and draw its picture, the finger merge of its extraction, and the layout rule measurement |
| `meas/` | Tcl measurements (tone amplitude and phase by DFT, beat frequency, isolation, operating-point fallbacks, spread over mismatch samples), run after the benches |
| `tests/` | the measurement tests (`tests/meas.tcl`, `tests/operating_point.tcl`), the tests of the flow's figure reader (`tests/flow_figures.tcl`) and their hand-written input cases, the rule measurement tests, which draw their layouts when they run, and the planted faults |
| `signoff/` | the configuration, the copy of the locked limits and the open items |
| `doc/` | design review table and design failures |
