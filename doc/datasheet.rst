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

Because the gates are AC-coupled, their mean level is set separately. A replica of one switch unit,
with its source at VDDA/3, biases both gate lines through 4 kΩ, so the gate mean follows Vocm + Vt
over process and temperature. The CML tail follows 0.45·VDDA over an rppd matched to its loads, which
keeps the LO swing near 0.5 V a side at every corner. A beta multiplier on rppd, with a start-up
branch gated by the enable, feeds the OTA and the CML reference.

For example, conv at tt converts an RF tone at 5.84 GHz, −30 dBm available from the 100 Ω source
(28 mV of EMF amplitude), into a 40 MHz IF of 73 mV amplitude across IFP and IFN.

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
     - IF around VDDA/3, tied together while clamped, at VSS in power-down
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

The rows are judged at up to four corners, and the passives (rppd and cmim) follow the devices.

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
     - the whole macro with the extracted core runs 40 ns with the LO to give the gate levels, then a copy of ring, TIA, bias and ctrl from their schematics is held in one LO phase at those levels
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

The sign-off tool's values list every figure of this configuration as schematic, whatever the bench
simulates, so the source column here is set for each bench instead.

.. include:: datasheet_figures.rst

The core area is that of the drawn ``rx_core`` alone. The untrimmed IF offset is the DC difference
between IFP and IFN with the LO running and the RF idle, taken from the isolation bench over its 30
fixed mismatch seeds at tt. The ring commutates the offset into a square wave at fLO on the RF side,
so the isolation falls as the offset grows. The seed with the largest offset (41 mV) gives the worst
isolation of the mismatch row.

Model and intercept
~~~~~~~~~~~~~~~~~~~

The in-band IIP3 comes from the Verilog-A model (``model/ringmix.va``), as the specification asks.
At each corner the model bench simulates the ring with the CML, the OTA with its loop opened and a
two-tone of the whole macro on transistors, fits the model to them, and converts with the model.
Its switches follow a tanh of the LO voltage, with their mean, fundamental and third harmonic from
the ring run, its TIA is the OTA's DC gain, gain-bandwidth product and second pole around the
feedback and input networks, and its third-order term is set so that its products match the
transistors' at LO + 40 and LO + 55 MHz within 0.2 dB. The intercept is then read at LO + 40 and
LO + 41 MHz with −20 dBm available per tone, where the products grow 3 dB per dB of input.

The transistors' own two-tone at LO + 40 and LO + 41 MHz (``make twotone``, −25 dBm per tone,
commit a1038b3) read an intercept of 1.68 dBm at ss_cold and 0.66 dBm at ss_hot, against 2.63 dBm
at ss_cold and 3.69 dBm at ss_hot from the model. At its own fitting tones the model agrees with the
transistors within 0.1 dB, so the 1 to 3 dB by which it is more optimistic at 1 MHz spacing comes
from how the products move with their frequency. The model's third-order term sits on the OTA and follows the OTA's
response, and the transistors' products were not traced to their source, so this gap is not
explained yet.

Estimates and stretch rows
~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the DSB
noise figure is an estimate. The noise bench holds the switches in one LO phase at the real gate
levels, runs ``.noise`` and scales the held noise factor by π²/8. It misses its 12 dB stretch row at
ss_hot and ff_hot, where the switches overlap around each LO crossing and put a resistor across the
TIA inputs. The held-phase gain agrees with a real conversion in the same deck within 1 dB
(``held_gain_agreement``), which is the check that the held circuit is the right one.

The IF bandwidth row also comes from a held phase, and it is optimistic. The converted IF of the core
bench falls 3 dB from its 20 MHz value near 53 MHz at ss_cold (plot below), against the 79 MHz that
the held phase gives. The gate overdrive is a stretch row of the project, read from the simulated
gate waveform.

Plots
-----

.. figure:: conv_gain.png

   Conversion gain at the RF balun primary at the four corners, CI run of 2026-12-25 on commit
   e46035b, against the 12 dB limit (extracted core).

.. figure:: if_response.png

   Conversion gain of the core bench at ss_cold at 20, 40, 60 and 80 MHz IF (``make if-sweep`` on
   commit 6fe7de9, extracted core). The gain is referred to the RF balun primary, with the RF at
   the LO plus the IF.

.. figure:: two_tone_spectrum.png

   Two-tone spectrum of the Verilog-A model at the IF at ss_cold, tones at LO + 40 and
   LO + 41 MHz at −20 dBm available each, with the model fitted to the transistors at that corner
   (CI run of 2026-12-25 on commit e46035b).

.. figure:: rx_core_layout.png

   The drawn core ``rx_core``, drawn by ``make layout-png`` from the GDS of ``make layout``.

The plots are drawn by ``make plots`` with gnuplot, outside CI, from a run (``RUN``), an IF sweep
(``IF_SWEEP``) and a spectrum file (``SPECTRUM``), each with its name for the title.

Open items
----------

These are known weaknesses of the present design and its checks:

- The DSB noise figure estimate misses 12 dB at ss_hot and ff_hot (see above).
- The held-phase IF bandwidth is optimistic against the converted IF sweep.
- The model's intercept at 1 MHz spacing reads 1 to 3 dB above the transistors' own two-tone at
  ss_cold and ss_hot (see above).
- The gate-bias replica is a single 2.5 µm finger on its own VDDA/3 divider. Over ten mismatch seeds
  at ss_cold the gate overdrive came within a few millivolts of its 0.25 V stretch row.
- The held-phase benches (noise, loop, ifbw) each take about 55 to 90 s a corner, above the 30 s planned,
  because each runs 40 ns of the whole macro with the LO first.
- The kit's wide-line spacing rules are checked by our own measurement of the core, because the kit's
  KLayout deck finds no violation at all in KLayout 0.30.
