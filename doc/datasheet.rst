funring: 5.8 GHz receive downconverter
======================================

funring is the receive downconverter hard macro of a 5.8 GHz FMCW level and distance radar, on IHP
SG13G2 with sg13_lv devices at 1.2 V. It turns the radar return into a differential IF near 40 MHz,
sleeps between chirp bursts, and wakes in a defined order under a small SystemVerilog sequencer.

How it works
------------

The RF return arrives through a transformer balun at RFP and RFN, the sources of a ring of four NMOS
switches. The LO arrives through a second balun at LOIP and LOIN, and a resistor-loaded CML buffer
drives the switch gates through 1.9 pF coupling capacitors. The ring commutates the RF current into
the virtual ground of a transimpedance amplifier (TIA), a two-stage Miller OTA with 470 Ω and 1.5 pF
of feedback a side and continuous-time common-mode feedback. The TIA output common mode (VDDA/3) also
sets the DC level of the whole ring, so no DC current flows through the switches and their flicker
noise stays out of the low radar IF.

Because the gates are AC-coupled, their mean level is set separately. A replica of three fingers of
a switch unit, with its source at VDDA/3, biases both gate lines through 4 kΩ, so the gate mean
follows Vocm + Vt over process and temperature, 49 to 168 mV above it. The gate swing then turns
every switch off for 28 to 40% of each LO cycle at every corner. The CML tail follows 0.45·VDDA over an rppd matched to its loads,
which keeps the LO swing nearly constant over the corners. A beta multiplier on rppd, with a
start-up branch gated by the enable, feeds the OTA and the CML reference.

For example, conv at tt converts an RF tone at 5.84 GHz, −30 dBm available from the 100 Ω source
(28 mV of EMF amplitude), into a 40 MHz IF of 80.5 mV amplitude across IFP and IFN (conv in
``signoff run signoff/downconv.toml`` on commit 6736882).

The ring, the CML buffer, the gate coupling and the gate bias form the drawn core ``rx_core``. The
OTA, TIA, bias and control buffers are schematics with estimated wire loads.

Wake-up
~~~~~~~

In power-down every tail is off, the dividers are open, the CML outputs sit at VDDA, the IF clamp is
closed and the IF outputs are pulled to VSS. When ``en`` rises, the sequencer synchronises it in two
clocks and raises ``en_bias`` (EN_IN) three clocks after the enable. After 34 clocks of 20 ns it opens
the clamp and raises ``ready``. When ``en`` falls, the clamp closes at once and ``en_bias`` drops three
to four clocks later, so the outputs are held before the bias goes away. Any low enable restarts the
count, even one that falls between clock edges.

The clamp closes a switch across each feedback resistor of the TIA and one across its outputs. The
TIA's loop stays closed with the switches as its feedback, so the bias, the output common mode and
the ring's DC level are those of normal operation, while the IF is held 25.4 dB or more below its
open level at every corner (rows clamp_hold and clamp_hold_conv).

Pins
----

The macro (subcircuit ``downconv``):

.. list-table::
   :header-rows: 1
   :widths: 14 10 38 38

   * - Pin
     - Direction
     - Level
     - Function
   * - RFP, RFN
     - input
     - RF at the ring, DC held at VDDA/3 by the TIA through the switches
     - RF input from the RF balun secondary, whose centre tap floats
   * - LOIP, LOIN
     - input
     - LO around VLOCM, 0 dBm available from 50 Ω through a 1:2 balun
     - CML LO buffer inputs
   * - IFP, IFN
     - output
     - IF around VDDA/3, held 25 dB or more below the open IF while clamped, at VSS in power-down
     - TIA outputs, which drive the next stage (10 kΩ differential, 0.5 pF a side)
   * - EN_IN
     - input
     - logic, VSS to VDDA, high enables
     - enable from the sequencer's ``en_bias``; a keeper reads an open pin as power-down
   * - CLAMP_IN
     - input
     - logic, VSS to VDDA, high clamps
     - IF clamp from the sequencer's ``clamp``; a keeper holds an open pin clamped
   * - VLOCM
     - output
     - 0.85·VDDA from a switched rppd divider with 2 pF, open in power-down
     - centre tap of the LO balun secondary
   * - VDDA
     - supply
     - 1.08 to 1.32 V
     - analog supply
   * - VSS
     - ground
     - 0 V
     - ground and substrate

The sequencer (module ``wake_seq``, one input and one output vector for the simulator's co-simulation):

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - rst_n
     - input
     - asynchronous reset, active low; every output is defined while it is held
   * - en
     - input
     - wake request, synchronised in two flops
   * - clk
     - input
     - 50 MHz clock from the system
   * - ready
     - output
     - high once the clamp has opened, 34 clocks after ``en``
   * - clamp
     - output
     - to CLAMP_IN, the complement of ``ready``
   * - en_bias
     - output
     - to EN_IN, three clocks after ``en``

Operating conditions
--------------------

The rows are judged at up to five corners, and the passives (rppd and cmim) follow the devices.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 20 32

   * - Corner
     - Devices
     - VDDA
     - Temperature
     - Passives
   * - tt
     - typical
     - 1.2 V
     - 27 °C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - −40 °C
     - worst case (wcs)
   * - ss_hot
     - slow
     - 1.08 V
     - 125 °C
     - worst case (wcs)
   * - ff_hot
     - fast
     - 1.32 V
     - 125 °C
     - best case (bcs)
   * - ff_hot_lv
     - fast
     - 1.08 V
     - 125 °C
     - best case (bcs)

The sequencer's supply vddd follows VDDA at every corner. The benches drive the macro through real
source impedances with real edges and load it with the next stage:

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Port
     - Source or load
   * - RF
     - 100 Ω differential into the RF balun primary (Q = 10, k = 0.8), tone at fLO + 40 MHz, −30 dBm available
   * - LO
     - 50 Ω single-ended into the LO balun primary, ±0.5 V EMF trapezoid with 25 ps edges (0 dBm fundamental available), 5.8 GHz
   * - chirp
     - LO falling 150 MHz over the run, RF the LO delayed so that slope times delay is 40 MHz
   * - clock
     - 50 MHz into the sequencer, 1 ns edges
   * - IF load
     - 10 kΩ differential (rppd) and 0.5 pF from each output to VSS (cmim)

The benches that hold the switches in one LO phase (noise, loop) see the RF balun as a short at the
IF, so there the balun and its source are replaced by an rppd. Its resistance is solved so that the
held copy shows the impedance that the running ring presents at its IF pins, which the same deck
measures first with a small 40 MHz test current while the LO runs.

Figures
-------

The tables below are generated from a whole sign-off run by ``make datasheet RUN=build/signoff/downconv
RUN_NAME='...'``, which reads the run's values and status and the core's run beside it. Each caption
names the run. The limits are the specification's, and a stretch row gates nothing. A dash marks a
corner that the row does not ask for, and "not run" a row or corner that the run did not produce.

The source column says what was simulated:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Source
     - Meaning
   * - extracted core
     - the whole macro, with ``rx_core`` from its extracted netlist (wiring capacitance) and ctrl, bias, OTA and TIA from their schematics
   * - held phase
     - the whole macro with the extracted core runs with the LO (105 ns in noise, 40 ns in loop) to give the gate levels and the impedance that the ring shows at its IF pins, then a copy of ring, TIA, bias and ctrl from their schematics is held in one LO phase at those levels, with a source of that impedance
   * - held phase, estimate
     - as held phase, for a figure that only approximates the commutating circuit (noise figure)
   * - schematic
     - a block on its own from its schematic (the bias start-up, and the CML swing-reference loop)
   * - balun model
     - the lumped coupled-inductor balun model of the benches, which is never drawn
   * - model
     - the Verilog-A model, fitted to transistor runs at the same corner
   * - logic simulation
     - the sequencer's self-checking bench in Icarus
   * - OpenROAD flow
     - the sequencer through the kit's standard-cell flow

The sign-off tool labels every figure of this configuration "schematic" in its values, log and
tables, although the benches simulate the extracted core, whose netlist in each run is headed
"rx_core, extracted by the project". This is listed as a tool item among the open items
(signoff_source_label), and the source column here is set for each bench instead.

.. include:: datasheet_figures.rst

The core area is that of the drawn ``rx_core`` alone. The untrimmed IF offset is the DC difference
between IFP and IFN with the LO running and the RF idle, taken from the isolation bench over its 30
fixed mismatch seeds at tt. The ring commutates the offset into a square wave at fLO on the RF side,
so the isolation falls as the offset grows. In ``signoff run signoff/downconv.toml`` on commit
6736882 the two seeds with the largest offsets (samples 4 and 30, −19.7 and 16.1 mV) gave the two
worst isolations of the mismatch row, 48.4 and 50.4 dB.

Model and intercept
~~~~~~~~~~~~~~~~~~~

The in-band IIP3 comes from the Verilog-A model (``model/ringmix.va``), as the specification asks.
Each of its switches conducts as a tanh of its own gate against the middle of its channel, so the
ring distorts as the RF swings its terminals, and its TIA is the OTA's DC gain, gain-bandwidth
product, second pole and output-stage third order closed around the feedback and input networks.
At each corner the model bench fits these to block runs of the same corner: a switch unit's sweep at
the gate levels that the CML reaches, the OTA with its loop opened, and the TIA's own two-tone. The
intercept is then read at LO + 40 and LO + 41 MHz with −20 dBm available per tone, where the
products grow 3 dB per dB of input. The whole macro's two-tone on transistors, at LO + 40 and
LO + 60 MHz in the same run, is the comparison only (rows model_agreement, model_phase_agreement
and model_iip3_agreement). The design notes describe the fits.

The transistors' own two-tone at LO + 40 and LO + 41 MHz (the whole macro with the extracted core,
a 1 µs window) read as below, from copies of the ``make twotone`` bench at reltol 1e-5, one
``signoff sim`` a corner on commit 6736882, and from ``make twotone`` itself, at the sign-off's
reltol of 1e-4, on the same commit. tt_hot_lv is typical devices at 1.08 V and 125 °C, which no row
asks for. Against 1e-5, reltol 1e-4 reads the intercept high by 0.22 dB (ss_cold) and 0.10 dB
(ss_hot) at −20 dBm per tone, and by 0.30 and 0.46 dB at −25 dBm, so the bench's tolerance does
not hold it within 0.1 dB. The transient at −25 dBm was read at 1e-5 at three corners only: the
runs grew to 6.5 GB or more there, and the kernel ended two of them for want of memory. No run at
1e-6 shows how far 1e-5 stands from the converged figure.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot_lv
     - tt_hot_lv
   * - transistors' IIP3 at −20 dBm per tone, reltol 1e-5, dBm
     - 4.45
     - 1.71
     - 2.23
     - 5.19
     - 2.00
     - 2.11
   * - the same at reltol 1e-4 (``make twotone``), dBm
     - 4.46
     - 1.94
     - 2.33
     - 5.15
     - 2.02
     - 2.15
   * - transistors' IIP3 at −25 dBm per tone, reltol 1e-5, dBm
     - –
     - 1.85
     - 2.84
     - –
     - 3.25
     - –
   * - the same at reltol 1e-4 (``make twotone``), dBm
     - 4.73
     - 2.15
     - 3.30
     - 5.53
     - 3.24
     - 3.18
   * - slope of the products between the two levels, reltol 1e-5, dB/dB
     - –
     - 3.13
     - 3.36
     - –
     - 3.63
     - –
   * - the same at reltol 1e-4 (``make twotone``), dB/dB
     - 3.31
     - 3.16
     - 3.46
     - 3.41
     - 3.62
     - 3.54
   * - the model's iip3_dbm at −20 dBm per tone, dBm (sign-off run of the same commit)
     - 4.99
     - 1.92
     - 3.11
     - 5.61
     - 2.39
     - –

Both the model and the transistors meet 0 dBm at every corner that was run, the transistors with
1.71 dBm at the least, at ss_cold (reltol 1e-5). The model reads 0.20 dB (ss_cold) to 0.88 dB
(ss_hot) above the transistors at 1e-5 at these tones, and within 0.75 dB of them at LO + 40 and LO + 60 MHz (model_iip3_agreement in the same
sign-off run). The transistors' products rise faster than 3 dB/dB
at every corner, because the switches pass through threshold twice in every LO cycle, where the
signal modulates their conductance by more than a cubic, so the intercept read at −20 dBm is the
lower one. The intercept target of +3 dBm is met at tt and ff_hot only (open item
front_end_iip3_transistors).

Estimates and stretch rows
~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the DSB
noise figure is an estimate. The noise bench holds the switches in one LO phase at the real gate
levels, with the source that the running ring shows at its IF pins, runs ``.noise``, and refers the
output noise at 40 MHz to the RF source's noise at 290 K in both signal sidebands through the
conversion simulated in the same deck. Two project rows hold the held copy to the running ring
within 1 dB. ``held_gain_agreement`` compares the held gain from the ring's RF pins, times 2/π, with
the conversion from the same pins. ``noise_gain_agreement`` compares the gain from a small source in
series with one OTA input to the IF output, which carries the OTA's noise, in the running ring and
in the held copy. The held source cannot be checked by a gain from the ring's open-circuit IF EMF,
because it is solved for the ring's impedance and agrees with it by construction. The noise figure
misses its 12 dB stretch row at every corner. Of the output noise at 40 MHz, the OTA input pair
gives 61 to 64%, its loads 16 to 21%, the switches 6 to 9% and the source 6 to 9%
(``signoff run signoff/downconv.toml`` on commit 6736882), so the OTA sets it. The noise bench also
prints the front end's losses: the balun's open-circuit EMF sits 2.5 to 3.5 dB below the source's,
and the ring's open-circuit IF EMF 7.6 to 9.2 dB below the RF EMF, against 3.9 dB for an ideal ring
behind a lossless 1:1 balun.

The IF bandwidth is read from the converted response: six RF tones at once through the whole macro,
the −3 dB point against the lowest tone (plot below). It meets its 60 MHz stretch row at ss_cold
with 63.04 MHz. The row follows the specification's gain, IF over the RF balun primary. The
primary's voltage rises with the IF as the TIA's input impedance rises, so this response falls 3 dB
sooner than the one from the source EMF, which the bench prints beside it (``bw_emf_mhz``, 73.66
MHz). The gate overdrive is a stretch row of the project, read from the simulated gate waveform.
It reads 0.255 V at ss_cold, and 0.236 V at the worst of ten mismatch seeds there (``make
mismatch`` on commit 6736882).

Plots
-----

.. figure:: conv_gain.png

   Conversion gain at the RF balun primary at the five corners, ``signoff run
   signoff/downconv.toml`` on commit 6736882, against the 12 dB limit (extracted core).

.. figure:: if_response.png

   Converted IF response at ss_cold, six RF tones at −40 dBm each through the whole macro (bench
   ifbw, ``signoff run signoff/downconv.toml`` on commit 6736882, extracted core), against the
   if_bandwidth stretch row. The gain is referred to the RF balun primary.

.. figure:: two_tone_spectrum.png

   Two-tone spectrum of the Verilog-A model at the IF at ss_cold, tones at LO + 40 and
   LO + 41 MHz at −20 dBm available each, with the model fitted to block runs at that corner
   (``signoff run signoff/downconv.toml`` on commit 6736882).

.. figure:: rx_core_layout.png

   The drawn core ``rx_core``, drawn by ``make layout-png`` from the GDS of ``make layout``.

The plots are drawn by ``make plots`` with gnuplot, outside CI, from a run (``RUN``) and a spectrum
file (``SPECTRUM``), each with its name for the title.

Open items
----------

These are known weaknesses of the present design and its checks:

- The conversion gain at the RF balun primary reads 14.92 dB at ss_hot against the front end's
  target of 15 dB (``signoff run signoff/downconv.toml`` on commit 6736882), and the transistors'
  intercept reads 1.71, 2.23 and 2.00 dBm at ss_cold, ss_hot and ff_hot_lv against +3 dBm (copies
  of the ``make twotone`` bench at reltol 1e-5 on the same commit).
- ``make twotone`` runs at reltol 1e-4, which reads the intercept 0.22 dB high at ss_cold and 0.10
  dB at ss_hot against 1e-5 (copies of the bench on commit 6736882), and a run at 1e-5 takes about
  110 min and 6.5 GB or more a corner. No tolerance is yet shown to hold the intercept within 0.1
  dB at every corner.
- The DSB noise figure estimate misses 12 dB at every corner, set by the OTA's input pair. Referred
  to the source at 290 K it reads 13.57, 14.12, 16.71, 14.61 and 15.35 dB at tt, ss_cold, ss_hot,
  ff_hot and ff_hot_lv (``signoff run signoff/downconv.toml`` on commit 6736882).
- The gate-bias replica is three 2.5 µm fingers on its own VDDA/3 divider. Over ten mismatch seeds
  at ss_cold the gate overdrive read 0.236 V at the worst seed against its 0.25 V stretch row
  (``make mismatch`` on commit 6736882).
- The transistors' products rise 3.16 to 3.62 dB/dB between −25 and −20 dBm per tone, outside the
  2.7 to 3.3 dB/dB that ``make twotone`` asks as a stretch at every corner but ss_cold (``make
  twotone`` on commit 6736882), and 3.13, 3.36 and 3.63 dB/dB at ss_cold, ss_hot and ff_hot_lv at
  reltol 1e-5 (copies of the bench on the same commit).
- The held-phase benches (noise, loop) each run the whole macro with the LO, so they take longer
  than the 30 s planned: noise 156 to 201 s a corner and loop 64 to 113 s. The model bench takes 237
  to 243 s a corner against 4 min planned (``make signoff`` on commit 6736882, on 8 cores).
- The loop bench unwraps the loop's phase from 100 kHz, and with slow devices and fast passives at
  1.08 V and 125 °C (``make crossings`` on commit 6736882) its common-mode margins came out 360° too
  high, 429.1° and 424.8° (clamped) where they are 69.1° and 64.8°. The margins of the sign-off run
  read 53.2° to 77.1°.
- The overlap and off fractions are judged at the middle of each simulator step, so they move in
  steps of a few hundredths. On commit 2e0dc18 overlap_fraction read 0.44 at ff_hot_lv, and 0.45
  with each crossing interpolated within its step (a scratch script on the sign-off's record).
- The sign-off tool labels every figure of the macro "schematic" although the benches simulate the
  extracted core, so the source column of the figure tables stands in (signoff_source_label).
- The kit's wide-line spacing rules are checked by our own measurement of the core, because the kit's
  KLayout deck in KLayout 0.30 flags a narrow line too close to a wide one but misses two wide lines
  too close to each other.
