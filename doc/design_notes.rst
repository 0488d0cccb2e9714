Design notes
============

These notes explain how the downconverter is built and checked, for a colleague who takes it over.
The datasheet gives the figures, and the design failures list what went wrong on the way.

Gate drive
----------

The switch gates are AC-coupled. The first cut drove them straight from the CML outputs, and then
the gate can never rise above VDDA while the switch source sits at VDDA/3, which left every switch
off for half the LO cycle at ss_cold (Design failures, section Switch gates DC-coupled to the LO
buffer). The gate lines are now biased through 4 kΩ from a replica of three fingers of a switch unit
whose source sits at VDDA/3, so the gate mean follows Vocm + Vt at every corner, 49 to 168 mV above
it from ss_cold to ff_hot. That is low enough for the gate swing to turn every switch off for part of
each cycle (section Front end that commutates). In power-down the gate bias waits at VDDA, so that
it settles quickly at enable. The CML loads are two 205 Ω units a side with a 6.5 mA tail at
typical, because the output pole of a single unit left too little LO fundamental at the gates
(Design failures, section Gate swing lost to the CML output pole). The
LO balun's centre tap (VLOCM) sits at 0.85·VDDA for CML tail headroom.

Every block has an active-high EN and its complement ENB, both made by the control buffers, because
the power-down switches need both polarities and we would rather not build an inverter into every
block. The circuits in ``spice/`` are hand-written. The long divider legs of ``spice/bias.spice`` are
single bent rppd, and the CML swing reference is 35 units of the LO buffer's load in series, written
as seven instances of a string of five.

Sign convention
---------------

LO, RF and IF are positive when the P net is above the N net. The conversion bench takes the RF
phase at RFP − RFN, the LO phase at the switch gates and the IF phase at the outputs, each by a DFT
over whole periods, and prints θ = φRF − φLO − φIF as ``if_phase_deg``. It holds only the lag of the
ring and the TIA, and a swapped ring, TIA or IF connection reads near 180°. The LO path's sign comes
from a DC step through the CML, and each balun model's polarity from a step at its primary (P1 and
S1 dotted). The chirp bench prints θ against the product of RF and LO at the ring, and the sign of
fRF − fLO.

Drawn core
----------

The core ``rx_core`` (ring, CML LO buffer, gate coupling and gate bias) is drawn by
``layout/rx_core.tcl``, which places the kit's Magic device generators and wires them. Every device
size is a variable at the top of the script and the placement follows from the sizes. Magic leaves
the rppd implant block (EXTBlock) out of its GDS, so ``layout/extblock.py`` adds it. The core is
signed off on its own by ``signoff/rx_core.toml``: DRC, LVS, the extracted netlist, a planted layout
fault and its conversion gain with the rest of the macro around it (bench ``core``).

The sixteen switch units stand in a 4 × 4 common-centroid array inside a ring of dummy units, whose
gates, sources and drains are tied to the substrate ring. The array is its own mirror image with LO+
and LO− exchanged, and the RF and IF buses run in mirrored order in its two halves, so that RFP stays
RFP across the mirror and the LO's couplings into RFP and RFN cancel between the halves. Each row's gates reach a TopMetal1 LO trunk on their side
through a track in the channel above the row, and the trunks join the coupling caps beside the
array. RF and IF leave at the top on Metal4.

Below the array, one row holds the CML input pair (a single finger row in the order ABBA, with end
dummies) between its loads, which are interleaved in the same order. The gate bias resistors stand
at the two ends of that row, under the LO trunks. The tail mirror, the footers and the gate bias
replica follow in rows of their own, wired through Metal5 channels between the rows and Metal4 spines
on the left, where LOIP, LOIN, IBLO, EN, ENB, VDDA and VSS leave at the bottom. The hold caps of the
tail mirror gate and of gbias sit below the right coupling cap.

Every simulation of the macro uses the extracted core. Magic extracts each finger as a device (889
of them in ``make layout``), which slows every bench, so ``layout/merge_fingers.tcl`` writes fingers
that are equal in every respect as one device with m. The core bench at ss_hot on commit 6dd7fc3
read 15.116 dB with the merged netlist and 15.113 dB with Magic's own
(``signoff sim signoff/rx_core.toml core --corner ss_hot``, the second with
``-D netlist=build/extracted/rx_core.spice``).

``make couplings`` prints the wiring capacitance of the nets that cost conversion gain, summed over
every capacitor on the net in the merged netlist, and the couplings from each LO gate line to each RF
net. On commit e7666f9 it read:

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Net or pair
     - Capacitance, fF
   * - lop
     - 74.4
   * - lon
     - 77.1
   * - cmlp
     - 61.1
   * - cmln
     - 52.9
   * - lop to RFP
     - 7.513
   * - lop to RFN
     - 7.128
   * - lon to RFP
     - 6.992
   * - lon to RFN
     - 7.371

The LO couples differentially into RF through (7.513 − 7.128) − (6.992 − 7.371) = 0.76 fF. The
array's mirror exchanges LO+ with LO− and RFP with RFN together, so it keeps that path rather than
cancelling it, and this sets the isolation of the extracted core (75.3 to 77.8 dB over the corners
in the CI run of 2026-12-25 on commit 2e34968, against 117.3 dB for the schematic core at tt,
``signoff sim signoff/downconv.toml iso --corner tt --schematic`` on commit 6dd7fc3). The unequal
totals of lop and lon only make LO common mode.

Layout rule margins
-------------------

Besides the kit's DRC, we measure two groups of the kit's layout rules with our own script,
``layout/rule_margins.py``. LU.b (section 7.2) asks that every part of an N+ Activ area in PWell lies
within 20 µm of a pSD substrate tie in PWell. M1.e, M1.f, M2.e to M5.e, M2.f to M5.f (sections 5.16
and 5.17) and TM2.bR (section 5.25) set the space beside a wide line over a long parallel run. The
script takes the layer numbers from the kit's KLayout layer properties and the rule values from the
kit's DRC rule table, derives the wells, ties and wide lines as the kit's deck does, and flattens the
layout. For example, ``$PYTHON_EXE layout/rule_margins.py build/layout/rx_core.gds`` prints:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Meaning
   * - ``lub_distance_um``
     - largest distance from any point of an N+ area to the nearest tie
   * - ``lub_margin_um``
     - the LU.b limit less that distance
   * - ``lub_nearest_distance_um``
     - the same, from the nearest point of the worst N+ area, which is all the kit's deck checks
   * - ``m1_e_space_um``, ``m1_e_limit_um``, ``m1_e_margin_um``
     - smallest space beside a wide Metal1 line over a run above 1 µm, the limit and the margin (likewise for each rule)
   * - ``wide_space_margin_um``
     - smallest margin of all wide-line rules
   * - ``worst_margin_um``
     - smallest margin of all

Each worst place is printed in µm on its own line. A rule that finds no wide line, or no neighbour
within twice its limit, prints a plain line instead of figures. The script exits with 2 when it
cannot measure (a missing or unreadable file, no single top cell, N+ areas without any tie, a layer
missing from the layer map), and ``--check`` makes it exit with 1 when a margin is negative.

The LU.b distance is found by growing the ties by a polygon inscribed in a disc, so it reads at most
0.002 µm above the true distance. The wide-line check runs unshielded. The kit's deck checks these
rules shielded, and in KLayout 0.30 it then pairs no edge that the wide part shares with its own
line. It still flags a narrow line too close to a wide one, but it misses two wide lines too close to
each other. ``tests/kit_wide_space_test.py`` (in ``make rules-test``) draws one case of each kind on
Metal1, 0.20 µm apart over a 3 µm run, and checks that the kit's ``run_drc.py`` reports M1.e for a
0.5 µm line beside a 0.2 µm line and nothing for two 0.5 µm lines, while our script reads −0.02 µm
of margin for both.

Sequencer flow
--------------

The wake-up sequencer is placed and routed by the kit's stock OpenROAD flow (ORFS at
``$FLOW_HOME``, platform ihp-sg13g2 with sg13g2_stdcell). ``flow/flow.tcl`` empties ``build/flow``,
runs the whole flow there from synthesis to the final GDS, and exits with 0 only when the final
database, GDS, netlist, SDC and report exist. The make output goes to ``build/flow/flow.log``, and
nothing is written outside ``build/flow``. ``flow/figures.tcl`` then reads the figures from the
flow's own reports and prints them, or exits with 1 and prints none if a report or a section of it is
missing or does not parse.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - File
     - Contents
   * - ``flow/config.mk``
     - the design configuration
   * - ``flow/wake_seq.sdc``
     - the constraints
   * - ``flow/tracks.tcl``, ``flow/fastroute.tcl``
     - routing tracks on the cells' grid (0.48 µm in x, 0.42 µm in y on Metal1 to Metal5), routing layers and a global routing adjustment of 0.3
   * - ``flow/clock_names.tcl``
     - renames the clock tree's buffers and nets without brackets once the tree is built (Design failures, section Clock tree missing from the final timing of the sequencer)
   * - ``flow/figures.tcl``
     - reads the figures

The flow repairs and times two corners, slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C), with a hold
margin of 0.1 ns. The SDC derates cell and net delays by 5% (early 0.95, late 1.05). The clock tree
has leaf clusters of at most 8 sinks and buffers every 100 µm, because the Liberty fanout limit of 8
binds the clock too. Fill cells are sg13g2_fill_1 to _8, without decap cells. The core is 60 µm
square in a 95 µm die, the smallest round size that the stock power grid's TopMetal straps fit.

The SDC puts a 20 ns clock on pins_in[0] (the clk bit of {rst_n, en, clk}) with 0.2 ns of setup and
0.05 ns of hold uncertainty. The outputs drive the control buffers of the analog blocks, and keep
4 ns (a fifth of the period) for that wiring. The raw enable and reset are asynchronous to the clock.
They carry no hold check and a 10 ns bound without clock latency, which keeps their wiring short.
Only the first synchroniser stage samples the raw enable (it also gates ready straight to the
outputs), and at reset release every other register already holds its reset value at D, so a
release close to a clock edge is harmless.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Read from
   * - ``route_violations``
     - the last violation count of the detailed route in ``logs/.../5_2_route.log``, after the router's completion line, checked against the violations listed in ``reports/.../5_route_drc.rpt``
   * - ``setup_slack_ns``
     - the worst slack of section "finish report_checks -path_delay max" of ``reports/.../6_finish.rpt``, checked against its "report_worst_slack"
   * - ``hold_slack_ns``
     - the worst slack of section "finish report_checks -path_delay min" of the same report

The final report times the routed block with its extracted parasitics at both corners at once, so
each figure is the worse of slow and fast. ``make flow`` runs both scripts, and the sign-off bench
``flow`` runs them with no corners, because the flow times its own. ``make flow`` on commit e7666f9
placed 50 cells (960 µm², 28% of the core) and 209 fill cells, read 0 route violations, 5.13 ns of
setup slack and 0.14 ns of hold slack, and took 61 s.

Sequencer logic bench
---------------------

The command bench ``logic`` runs ``tests/logic/logic.tcl``, which compiles ``rtl/wake_seq.sv`` with
Icarus into the run folder together with two testbenches and runs them. ``tests/logic/wake_seq_tb.sv``
compares the outputs with a reference model just after every rising clock edge, just before the next
one and just after every change of enable or reset, and prints the mismatches as ``errors``. The
model counts the clock edges since enable last rose (or reset was released) and expects ready and an
open clamp from the 34th edge while enable is high, and it takes en_bias from the enable seen two or
three edges before. The stimulus covers enable pulses from 5 ns to just past ready, drops of enable
during the count and after ready, reset during the count and after ready, enable edges swept over the
20 ns clock period, and enable cycles in a row. Every input edge is kept at least 100 fs away from a
clock edge, because an edge exactly on a clock edge is a race in RTL.

``tests/logic/wake_seq_reset_tb.sv`` asserts reset with enable and clock unknown, first with no clock
and then with one, releases it with enable low, and prints every output bit that is x or z as
``unknown_outputs``. The script fails when a compile or a simulation fails, or when a log does not
end with its testbench's last line. ``tests/logic_output.tcl`` (in ``make meas-test``) checks that
reading on the logs in ``tests/cases/``. The planted fault ``tests/faults/count_one_short.patch``
opens the clamp a clock early, and logic_bench must fail on it.

Verilog-A model
---------------

``model/ringmix.va`` (compiled by make with OpenVAF) is the ring and the TIA as equations, with no
events. Each switch conducts g(vgc) vds, where vgc is its gate against the middle of its channel less
a body term, and g(vgc) = g_max/2 (1 + tanh((vgc − v_half)/v_soft)), as a MOS switch in triode. The
RF swing on the channel moves vgc, so the ring distorts as the transistors do. A capacitance on each
RF pin stands for the ring's own. The TIA is the OTA's DC gain, gain-bandwidth product and second
pole closed around the feedback resistor and capacitor and the capacitance across its inputs. Its
third order is the output stage's, in two parts: one at the node of the first pole, where the Miller
integrator filters it as in the transistor OTA, and one at the output, which only the loop holds
down.

Nothing in the model is typed in. The bench ``model`` (``bench/model.tcl``, a command bench of
``signoff/downconv.toml``) simulates the blocks at each corner through the corner's header and
netlist, with the extracted core, and fits the model to them:

.. list-table::
   :header-rows: 1
   :widths: 38 20 42

   * - Run
     - Deck
     - Gives
   * - the TIA alone with its bias and IF load, at its operating point
     - ``bench/model/level.sp``
     - the ring's DC level, which is the TIA's output common mode
   * - the ring driven by the CML, a small RF tone at LO + 200 MHz on ideal sources, IF pins held at the ring's DC level, read over its last 5 ns of 90 ns; one switch unit swept at its gate with its channel at that level, and 50 mV higher
     - ``bench/model/ring.sp``
     - the switches' mean and fundamental conductance, the RF pins' capacitance and the gate's trough, peak, mean and fundamental; g_max, v_half and v_soft through the unit's conductance between that trough and peak, scaled by the units of a switch in ``spice/ring.spice``; the body term
   * - the whole macro on transistors, tones at LO + 40 and LO + 60 MHz, −20 dBm available each, a 100 ns Hann window after 30 ns
     - ``bench/model/twotone.sp``
     - the comparison only: the transistors' conversion gain, IF phase and third-order products
   * - the OTA with its loop opened and the ring's mean conductance across its inputs; the feedback network alone; then the TIA's own two-tone at 40/41 and 40/60 MHz, as large at its output as the model's with its OTA linear
     - ``bench/model/tia.sp``
     - DC gain, gain-bandwidth product and second pole, RF, CF and the input capacitance; the TIA's products
   * - the model's TIA under the same tones, its switches held
     - ``bench/model/tia_model.sp``
     - the two third-order terms, fitted to the transistor TIA's products
   * - the model in the same balun and two-tone as the transistors, first with its OTA linear and then with its fitted third order
     - ``bench/model/mixer.sp``
     - the IF tone that sets the level of the TIA's own two-tone; gain_error_db, phase_error_deg and iip3_error_db against the transistors
   * - two copies of the model, tones at LO + 40 and LO + 41 MHz, −20 and −25 dBm each
     - ``bench/model/intercept.sp``
     - iip3_dbm at −20 dBm, and the slope of the products (3 dB/dB)

The ring's DC level is the TIA's output common mode, which the CMFB holds 6 to 13 mV below VDDA/3 at
tt and ss_cold and 28 to 34 mV below it at the hot corners. The switches' conductance depends on
their gate against that level, so the ring run and the switch unit's sweep are held there rather
than at VDDA/3, and the model's TIA keeps its outputs there too. Held at VDDA/3, the fit made the
model's input impedance too high, and together with a coarse comparison run its gain at the primary
read up to 0.9 dB low at the hot corners (Design failures, section Model compared at the wrong ring
level and on coarse records).

The model's LO is a sine fitted so that the tanh gives the mean and fundamental conductance that the
ring measured, since the gate's harmonics move the conductance's fundamental by a few percent. The
gate levels and the conductance both come from the ring run, which lasts 90 ns so that the gate
bias has settled. The gate lines settle on gbias in about 8 ns, but gbias itself creeps up for tens
of nanoseconds once the LO runs. At ss_cold the ring's mean conductance read 17.7 mS over 6 to
11 ns of a 100 ns run of the ring deck, against 21.5 mS over the last 5 ns of the bench's own run
on commit b95b4d3. The bench fails a ring run whose mean conductance moves more than 0.5% between
its last two 5 ns windows, and prints that move as ``g_mean_drift_pct`` (0.03 to 0.12% at the four
corners on the same commit). The whole-macro two-tone is the comparison only, and nothing that is
fitted comes from it. The TIA's own two-tone therefore takes its level from the model itself, run
once with its OTA linear at the comparison tones.

The bench prints ``iip3_dbm`` (model), ``gain_error_db`` (the model against the transistors in the
same two-tone, both at the RF balun primary), ``phase_error_deg`` (the IF phases, both referred to
the ring) and ``iip3_error_db`` (the intercepts at LO + 40 and LO + 60 MHz). The comparison's tones
are 20 MHz apart so that its window is 100 ns and the products sit two bins from the tones; the
specification's tones, 1 MHz apart, would need a microsecond of the whole macro. The comparison
runs at reltol 1e-4, within 0.05 dB of 1e-5 in gain and intercept at ss_hot; no other corner
is recorded. The model's own runs are resolved
at reltol 1e-4 on steps of 6 ps (intercept.sp) and 2 ps (mixer.sp, whose gain is read against the
5.84 GHz primary) (Design failures, sections Model runs resolved too coarsely and Model compared at
the wrong ring level and on coarse records).

The table compares the model's figures from ``signoff sim signoff/downconv.toml model`` at each
corner on commit b95b4d3 with those of the CI run of 2026-12-25 on commit 2e34968, where the gate
levels came from the whole-macro two-tone and the TIA's two-tone took the macro's IF level.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure, commit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - gain_error_db, 2e34968
     - 0.33
     - 0.46
     - 0.28
     - 0.16
   * - gain_error_db, b95b4d3
     - 0.27
     - 0.39
     - 0.14
     - 0.20
   * - iip3_error_db, 2e34968
     - 0.27
     - 0.24
     - 0.51
     - 1.55
   * - iip3_error_db, b95b4d3
     - 0.28
     - 0.21
     - 0.24
     - 1.84
   * - iip3_dbm, 2e34968
     - 3.93
     - 1.27
     - 1.56
     - 3.40
   * - iip3_dbm, b95b4d3
     - 3.91
     - 1.29
     - 1.27
     - 3.10

At ff_hot the intercept agreement moved from 1.55 to 1.84 dB. The settled ring gives 0.02 dB of
that, since commit 3c28baf, which took the gate levels from the ring but still set the TIA's
two-tone from the macro's IF, read 1.57 dB there (``signoff sim`` at ff_hot). The rest comes from
the TIA's two-tone level. At the comparison tones the model's IF is 0.85 dB above the transistors'
at ff_hot and 0.68 dB above at ss_hot (within 0.07 dB at tt and ss_cold), while its gain from the
balun primary agrees within 0.2 dB, so its balun primary sits higher than the transistors'. The
transistor TIA's products grow faster than a cubic over that step, so both fitted third-order terms
rose by about 7% at ff_hot and the model's IIP3 at the comparison tones fell by 0.27 dB.

The model's tests (``tests/model.tcl``, in ``make test``) hold the fits and the two-tone measurement
to known answers, check that the model with an unlimited OTA gives the closed-form gain the
magnitude of Zf times g1 V within 0.1 dB, check that a switch's conductance follows its
gate-to-channel voltage and that the output-stage terms give the products of their closed form, and
check that a copy with its LO pins swapped (``tests/faults/model_lo_sign.patch``) keeps its gain and
reads its IF phase 180° away.

``make twotone`` (``bench/twotone.toml``, outside CI) runs the transistors' own two-tone at LO + 40
and LO + 41 MHz at every corner of the sign-off and at typical devices hot at 1.08 V, at −20 and
−25 dBm per tone, and prints the intercept at each level and the slope of the products between them.
It runs at the sign-off's reltol of 1e-4, which reads the intercept at −20 dBm per tone 0.22 dB
above 1e-5 at ss_cold, 0.10 dB at ss_hot and within 0.04 dB elsewhere (Design failures, section
Transistors' two-tone resolved at reltol 1e-3), so the documents give the figures at 1e-5 beside
it, and no tolerance is yet shown to hold the intercept within 0.1 dB.

Benches of the converting circuit
---------------------------------

The IF bandwidth is read from the converted response. ``bench/ifbw.sp`` converts six RF tones at
once, at LO + 5, 20, 40, 60, 80 and 100 MHz and −40 dBm each, through the whole macro with the
extracted core. Each IF tone is read by DFT over a common window of whole periods (100 to 300 ns),
and ``meas/ifbw.tcl`` interpolates the −3 dB frequency against the lowest tone, linearly in dB
against frequency between the two tones that straddle it. A response that never falls 3 dB prints
the highest tone as a lower bound with a note, and a missing or repeated tone fails. The row
follows the specification's gain, IF over the RF balun primary. The bench also prints the same
response against the source EMF (``bw_emf_mhz`` and the ``_emf_`` gains), because the primary's
voltage rises with the IF as the TIA's input impedance rises, and that rise hides part of the
TIA's own roll-off in the primary-referred figure.

The noise and loop benches hold the switches in one LO phase, because ngspice's .noise and .ac need
a fixed operating point. Each first runs the whole macro with the LO, measures the switches'
signal and mean conductance through replicas on the real gate lines, and measures the impedance that
the running ring shows at its IF pins with a small 40 MHz test current, read by DFT. The held copy's
source is then the rppd that gives that impedance, found from three source values, because the held
impedance is bilinear in the source resistor.

Two rows check the held copy against the running ring in the same deck. held_gain_agreement
compares the held gain from the ring's RF pins, times 2/π, with the conversion from the same pins.
A gain from the ring's open-circuit IF EMF cannot check the source, because the held source is
solved for the running ring's impedance and would agree by construction. noise_gain_agreement
compares what the noise estimate rests on, the gain from a small source in series with one OTA
input to the IF output. In the running ring a 3 mV sine in ``VSENSEP`` (``bench/lo_run.inc``) is
added over a third IF period of the transient, and in the held copy ``VHSENSEP`` drives an .ac at
40 MHz. The noise bench prints the share of the output noise at 40 MHz of the OTA input pair, the
OTA loads, the feedback resistors, the source and the switches, and refers nf_dsb to the 100 Ω RF
source's noise at 290 K in both signal sidebands through the conversion simulated in the same
deck. It is still an estimate, because the switches' noise is taken in one held phase. Beside the
breakdown it prints the front end's losses: the balun's open-circuit EMF at the ring's RF pins
against the source EMF (``balun_emf_vs_source_db``), the running ring's open-circuit IF EMF against
the RF EMF (``ring_if_emf_vs_source_db``, −3.9 dB for an ideal ring behind a lossless 1:1 balun)
and the ring's IF impedance (``ring_if_z_re_ohm``, ``ring_if_z_im_ohm``).

Baseline before the front-end redesign
--------------------------------------

The table holds today's design at the four corners, for comparison with the redesigned front end.
conv and ifbw are from ``signoff sim signoff/downconv.toml conv --corner <corner>`` and ``ifbw
--corner ss_cold`` on commit b6c4caf, and noise from ``signoff sim signoff/downconv.toml noise
--corner <corner>`` on commit 4f626a3, all on 2026-12-25 with the core from ``make layout``. Commit
4f626a3 only gives the noise bench's sense sine longer to settle, and no circuit changed between
the two.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - figure (bench)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - conversion gain at the RF balun primary, ``gain_db`` (conv), dB
     - 17.53
     - 16.07
     - 15.01
     - 16.87
   * - conversion gain from the source EMF, ``gain_emf_db`` (conv), dB
     - 8.25
     - 7.59
     - 5.96
     - 6.50
   * - input impedance at the primary at the RF tone (conv), Ω
     - 51.7 − j6.9
     - 50.7 − j27.7
     - 48.1 − j21.7
     - 43.0 + j5.5
   * - return loss at the primary against 100 Ω (conv), dB
     - 9.87
     - 8.65
     - 8.51
     - 7.96
   * - balun's open-circuit EMF at the ring's RF pins against the source EMF (noise), dB
     - −2.76
     - −3.51
     - −3.52
     - −2.47
   * - ring's open-circuit IF EMF against the RF EMF (noise), dB, −3.9 for an ideal ring behind a lossless 1:1 balun
     - −12.01
     - −10.76
     - −13.62
     - −15.62
   * - ring's IF impedance at 40 MHz (noise), Ω
     - 61.8 − j0.9
     - 78.9 − j1.3
     - 62.5 − j0.8
     - 42.7 − j0.4
   * - ``overlap_fraction`` (conv)
     - 0.63
     - 0.49
     - 1.00
     - 1.00
   * - ``off_fraction_p``, ``off_fraction_n`` (conv)
     - 0.186, 0.188
     - 0.254, 0.256
     - 0, 0
     - 0, 0
   * - ``conductance_ratio_p``, ``conductance_ratio_n`` (conv)
     - 0.0111, 0.0110
     - 0.00096, 0.00059
     - 0.0336, 0.0326
     - 0.0498, 0.0502
   * - ``nf_dsb`` referred to the source at 290 K (noise), dB
     - 17.66
     - 16.40
     - 20.98
     - 21.30
   * - ``noise_gain_gap_db`` (noise), dB
     - 0.07
     - 0.33
     - 0.04
     - 0.08
   * - ``held_gain_gap_db`` (noise), dB
     - 0.21
     - 0.28
     - 0.15
     - 0.43
   * - IF −3 dB bandwidth against the primary, ``bw_mhz`` (ifbw), MHz
     - –
     - 42.16
     - –
     - –
   * - IF −3 dB bandwidth against the source EMF, ``bw_emf_mhz`` (ifbw), MHz
     - –
     - 50.30
     - –
     - –

The input's real part is 43 to 52 Ω, about half the source, so the primary sits 8.5 to 10.4 dB
below the EMF where a matched input sits 6 dB below it, and the primary-referred gain reads 2.5 to
4.4 dB above what a matched input would show. Ahead of the OTA, the ring's open-circuit IF EMF sits
6.9 to 11.7 dB below the ideal ring's −3.9 dB, of which the balun's EMF takes 2.5 to 3.5 dB and the
switches' resistance and overlap the rest. At ss_hot and ff_hot no switch gate ever drops below the
ring's level plus Vt, and the probe units' least conductance stays at 3 to 5% of their greatest. At
ss_cold each switch is off for a quarter of the cycle, and its least conductance falls below 0.1%
of the greatest.

In these runs the sense sine gave 26 to 38 mV at the IF, against 57 to 74 mV from the conversion
and 218 to 258 mV from the test current, so the noise gain is read well inside the TIA's linear
range. The running ring's noise gain read 20.25, 18.88, 19.73 and 22.11 dB, the held copy's 20.33,
18.55, 19.69 and 22.20 dB.

Front end that commutates
-------------------------

The redesign keeps the resistor-loaded CML and turns every switch off for part of every LO cycle at
every corner. Three changes do it together. The switch units shrink from 40 µm in 16 fingers to
30 µm in 12, so the CML drives 25% less gate capacitance. The CML loads grow from 2.3 to 3 µm of the
same rppd (two 205 Ω units a side) while the swing reference keeps its 2.3 µm units, which raises the
swing at the CML outputs about 1.3 times. The gate-bias replica grows from one to three of the
switches' 2.5 µm fingers at the same 30 µA, so the gate bias falls to 47 mV above Vocm + Vt at ss_cold
and 160 mV at ff_hot. With gate swings of 0.19 to 0.24 V, the two gate lines then both stand above
threshold for at most 38% of the cycle, and a project row holds that overlap at 0.5 or less.

The RF balun stays 1:1 with its tuning, and the feedback resistor stays at 470 Ω. A step-up to
n = √2 and larger feedback resistors each gave more gain but lost 2 to 3 dB of intercept (Design
failures, sections Intercept lost to a step-up RF balun and Intercept set by the OTA's output
level). The OTA's third order sets the intercept at the slow corners, about 1 dB lower for each dB
more IF per available power, so the IF that the front end now wins from the source EMF already
costs the intercept at ss_hot 0.5 dB. The OTA has since been redesigned for its headroom at the hot
end of the low supply (section OTA at the hot end of the low supply).

The table compares the redesign with the baseline of the previous section. conv, noise and ifbw are
from ``signoff run signoff/downconv.toml`` on commit 8ca0a56, the transistors' intercept from
``signoff sim bench/twotone.toml twotone --corner <corner>`` on the circuit of the same commit.
Each cell gives the redesign first and the baseline after the slash.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - figure (bench)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - conversion gain at the primary (conv), dB
     - 16.20 / 17.53
     - 14.73 / 16.07
     - 14.17 / 15.01
     - 16.50 / 16.87
   * - conversion gain from the source EMF (conv), dB
     - 8.82 / 8.25
     - 7.66 / 7.59
     - 6.99 / 5.96
     - 8.54 / 6.50
   * - input impedance at the primary (conv), Ω
     - 66.2 − j28.6 / 51.7 − j6.9
     - 51.3 − j48.2 / 50.7 − j27.7
     - 50.1 − j47.1 / 48.1 − j21.7
     - 66.0 − j7.9 / 43.0 + j5.5
   * - return loss at the primary (conv), dB
     - 11.6 / 9.9
     - 7.3 / 8.6
     - 7.2 / 8.5
     - 13.5 / 8.0
   * - ring's open-circuit IF EMF against the RF EMF (noise), dB, ideal −3.9
     - −7.49 / −12.01
     - −8.15 / −10.76
     - −9.04 / −13.62
     - −8.26 / −15.62
   * - ring's IF impedance, real part (noise), Ω
     - 120 / 62
     - 135 / 79
     - 127 / 62
     - 102 / 43
   * - overlap_fraction (conv)
     - 0.25 / 0.63
     - 0.20 / 0.49
     - 0.38 / 1.00
     - 0.38 / 1.00
   * - off fraction of each LO phase (conv)
     - 0.37 / 0.19
     - 0.40 / 0.25
     - 0.31 / 0
     - 0.30 / 0
   * - off-to-on conductance ratio, larger phase (conv)
     - 7.2e-4
     - 7.9e-5
     - 3.5e-3
     - 6.4e-3
   * - gate_overdrive (conv), V
     - 0.337 / 0.362
     - 0.254 / 0.266
     - 0.307 / 0.337
     - 0.427 / 0.468
   * - nf_dsb at 290 K (noise), dB
     - 13.99 / 17.66
     - 14.56 / 16.40
     - 17.24 / 20.98
     - 14.87 / 21.30
   * - OTA input pair's share of the output noise (noise)
     - 0.63 / 0.68
     - 0.63 / 0.66
     - 0.66 / 0.71
     - 0.65 / 0.72
   * - IF bandwidth against the primary, against the EMF (ifbw), MHz
     - –
     - 60.72, 70.76 / 42.16, 50.30
     - –
     - –
   * - transistors' IIP3 at LO + 40 and LO + 41 MHz, −20 dBm per tone (twotone at reltol 1e-3, which reads high), dBm
     - 2.63 / 3.68
     - 1.91 / 1.42
     - 0.40 / 0.87
     - 1.76 / 3.65
   * - model's iip3_dbm (model), dBm
     - 3.12 / 3.93
     - 0.90 / 1.27
     - 0.57 / 1.56
     - 2.56 / 3.40

The conductance ratios of the redesign are read from the probe unit held at each gate's trough and
peak. The baseline's ratios came from transient probes that the gate's displacement current limits
near 1e-3, so they are left out. The baseline's twotone figures are from ``make twotone`` on commit
ca794aa and its model figures from the CI run of 2026-12-25 on commit 2e34968. The supply current
at tt is 11.81 mA (idd_on), which leaves 2.2 mA of the specification's 14 mA for the OTA's redesign.

The gain at the primary falls 0.4 to 1.3 dB because the input impedance rises with the ring's IF
impedance, so the primary stands closer to the EMF, while the gain from the EMF rises 0.1 to 2 dB.
The noise figure improves 1.8 to 6.4 dB. The OTA pair still gives about two thirds of the output
noise, but the ring's IF EMF now sits 3.6 to 5.1 dB below the ideal ring's where it sat 6.9 to 11.7
dB below. The IF bandwidth rises with the loop's feedback factor, since the ring shows the TIA about
twice its former impedance.

OTA at the hot end of the low supply
------------------------------------

The beta multiplier keeps the OTA's gm nearly constant, so its current rises with temperature: IB1
is 21.3 µA at tt and 34.5 µA at ff_hot_lv (start). At 125 °C and 1.08 V every OTA device carries
about 1.6 times its typical current in the least supply, and that corner sizes the OTA's headroom.
The output NMOS is 288 µm wide, so that its saturation voltage stays near 0.19 V at 2.45 mA and
the bottom of the output swing at −20 dBm per tone stays clear of triode. Its gate, the first-stage
output, then sits at 0.40 V, which leaves the input pair 0.10 V above its saturation voltage. The
first-stage loads are 28 µm, wide enough to stay saturated under that output, and the CMFB's mirror
diodes 14 µm for the 1:2 ratio. The input pair's tail is 48 units of IB1 (0.96 mA at tt) and the
CMFB's tail 24, because the loop gain that the wide output stage brings at low frequencies would
otherwise flatten the converted IF response at ss_cold below its 60 MHz stretch row (Design
failures, section Intercept lost at the hot end of the low supply).

The table gives each device's margin of Vds over its saturation voltage at the operating point, and
the TIA's own two-tone at 40 and 41 MHz with the tone currents that the model bench uses at each
corner (scratch runs of the TIA alone in a copy of the project on the circuit of commit 2e0dc18).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot_lv
   * - output NMOS, Vds − Vdsat, mV
     - 242
     - 244
     - 163
     - 218
     - 137
   * - input pair, Vds − Vdsat, mV
     - 225
     - 233
     - 133
     - 183
     - 101
   * - first-stage load, Vds − Vdsat, mV
     - 256
     - 396
     - 188
     - 37
     - 53
   * - TIA third-order products at 40 and 41 MHz, dBc
     - −53.8
     - −49.1
     - −52.7
     - −50.3
     - −44.0

The model's intercept reads 1.92 dBm or more and the transistors' 1.71 dBm or more (reltol 1e-5)
at the five corners (README, sections Every row and Runs outside CI). The TIA's output common mode sits 28 to
34 mV below VDDA/3 at the hot corners, from a small offset of the CMFB amplifier, and the model bench
follows it (section Verilog-A model).

IF clamp
--------

The TIA is a closed loop, and it holds its outputs at the input current times the feedback. A
switch across the outputs alone only loads that loop, whose closed-loop output impedance is the
lower of the two. The clamp therefore closes two 120 µm switches across the feedback resistors (INP
to OUTN and INN to OUTP) as well as the 10 µm switch across the outputs. The loop stays closed
while clamped, with the switches' 23 Ω or so a side (at ss_cold) as its feedback, so the OTA, the
CMFB and the bias carry their settled currents and the ring keeps its DC level, and only the IF is
held. All three switches sit at VDDA/3 with their gates at VDDA. A switch across the OTA's first-stage
outputs, which sit near 0.55 V, barely turns on at ss_cold (Design failures, section IF clamp
across the outputs of a closed loop).

Two rows read the clamp. clamp_hold (``bench/clamp.sp``) drives a small-signal current into the
TIA inputs with the LO idle and takes the least ratio of the open IF to the clamped IF from 1 kHz
to 60 MHz. clamp_hold_conv reads the 40 MHz IF of the conversion bench, woken by the sequencer with
the LO and RF running, over the last IF period before the clamp opens, against the settled IF.
``meas/conv.tcl`` refuses a record whose LO is not at its settled amplitude in that period. The
loop bench adds a clamped state, with the gates as in the off state, and tia_dm_stability and
tia_cm_stability take the worst state. The figures below are from ``signoff run
signoff/downconv.toml`` on commit 6736882, the clamp rows on the whole macro with the extracted
core and the margins on the held copy.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot_lv
   * - clamp_hold, dB
     - 32.0
     - 25.5
     - 27.9
     - 34.4
     - 30.9
   * - clamp_hold_conv, dB
     - 32.5
     - 25.4
     - 28.5
     - 35.5
     - 31.8
   * - differential margin clamped, °
     - 58.6
     - 53.2
     - 57.9
     - 59.6
     - 58.3
   * - differential margin, worst open state, °
     - 66.8
     - 61.4
     - 70.5
     - 74.6
     - 71.9

The clamped loop's feedback factor is near one, so its differential margin is the least of the four
states at every corner. The running macro shows no sign of ringing while clamped either: the
conversion bench keeps the clamp closed for 680 ns at every corner and the wake bench at ss_cold,
and the IF common mode at release sits within 0.04 mV of its settled value in each (same run).

When open, the two switches add their junction and overlap capacitance to the feedback capacitors
and the TIA inputs, and the IF bandwidth at ss_cold reads 63.04 MHz in the same run.

The clamp bench reads the clamp at its operating point, so it cannot see a clamped loop that
latches. In a copy with the feedback switches wired uncrossed (INP to OUTP, a positive feedback
while clamped) clamp_hold read 26.2 dB and clamp_hold_conv 29.3 dB at tt, and release_cm_conv
caught it with 63.7 mV (``signoff sim`` of clamp and conv in that copy of commit 6736882).
