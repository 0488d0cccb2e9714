Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made.

Switch gates DC-coupled to the LO buffer
----------------------------------------

The first ring, before the project's first commit, was driven straight from the CML outputs. The
gate can then never rise above VDDA while the switch source sits at the TIA common mode (VDDA/3), so
at 1.08 V the gate-source voltage stops at 0.72 V, close to the threshold at that source level at the
slow corners. A scratch gate bench of that ring found every switch off for a large part of the LO
cycle at ss_cold and an estimated conversion gain far below the 12 dB limit there. Those runs were
not kept, so their figures are not given here. Widening the switches beyond 120 µm did not help,
because the 160 Ω CML output pole then shrinks the gate swing.

The gates are now AC-coupled through cmim capacitors and biased from a replica of three fingers of
a switch unit whose source sits at VDDA/3, so the gate mean follows Vocm + Vt at every corner.

LO buffer tail starved at ss_cold
---------------------------------

With a 24 µm input pair the CML tail node fell well below the 0.15 V of the budget at ss_cold. A
sweep then looked better at ss_cold only because the starved tail shrank the swing and raised the
gate mean. Widening the pair to 48 µm and the tail to 280 µm raised the tail node. With the gates
AC-coupled, the CML levels were rebalanced for headroom. These runs came before the project's first
commit and were not kept.

Power-down current through the replica mirror
---------------------------------------------

The first power-down run of the whole macro, before the project's first commit, read several times
the 10 µA limit at ff_hot. In power-down the LO buffer's bias input IBLO has no path to either rail,
so PMOS leakage floated it up. That turned on the NMOS that mirrors IBLO into the gate-bias replica,
while the power-down PMOS held the top of that mirror at VDDA. An NMOS on ENB now holds IBLO at VSS in
power-down.

The 304 µm CML tail also leaked at ff_hot with its gate grounded. It now sits on a footer switch on
EN, with a scaled copy under the mirror diode so that the 1:38 ratio still holds. The macro draws
4.74 µA in power-down at ff_hot (idd_pd, CI run of 2026-12-25 on commit 2e34968).

Gate swing lost to the CML output pole
--------------------------------------

The first cut met the 12 dB limit at ss_hot by 1.1 dB on the schematic (conv at ss_hot on commit
83fae3d), and a stand-in for the drawn core's wiring (60 fF on each gate line, 50 fF on each CML output, 30 fF on the ring's LO nets) took
it to 11.45 dB. A short conversion from the enabled state at ss_hot showed why: the 160 Ω loads and
about 0.45 pF on each CML output put the output pole near 2.5 GHz, so the CML gave a fundamental of
only 0.15 V a side and the gates 0.13 V, around a mean 0.17 V above Vocm + Vt. No switch ever turned
fully off or fully on.

We tried each knob at ss_hot in that short bench, on the circuits of commit 83fae3d with each change
typed into a copy. Halving the loads at the same I·R (two 160 Ω
units a side and a 1:76 tail mirror) raised the gain by 2.2 dB, and a third unit another 0.6 dB at
13.3 mA, too close to the 14 mA limit. A 72 µm pair added 0.1 dB, 160 µm switches 0.25 dB and
2.9 pF coupling caps 0.1 dB (not kept, because they slow the gate bias at wake-up). Smaller
switches (90 µm) lost 0.6 dB to their resistance although the gate swing grew. Moving the gate bias
85 mV lower lost 1.5 dB and 60 mV higher lost 0.3 dB, so it stays where it was. With two load
units, the 72 µm pair and 160 µm switches, conv on the schematic read 15.5 dB at ss_hot and 16.4 dB
at ss_cold, and 14.6 dB at ss_hot with the wiring stand-in (run of the conversion bench on commit
41d69f1 with the stand-in capacitors typed into a copy). The enabled current at typical was 8.42 mA
before (CI run of 2026-12-24 on commit b78ce2e) and is 11.92 mA now (CI run of 2026-12-25 on commit
2e34968).

Balun model coupled at 0.843
----------------------------

The balun model coupled each secondary half to the primary and to the other half at 0.8, which
couples the primary to the whole secondary at 2k/√(2(1 + k)) = 0.843. Each half now couples to the
primary at 0.8·√((1 + kab)/2), and the balun bench reads 0.800 for both baluns (CI run of
2026-12-25 on commit 2e34968). The change lowered the conversion gain at ss_hot slightly, and the run
that measured it was not recorded.

Extracted core merged into multi-finger devices
-----------------------------------------------

Magic extracts every finger as a device, 889 of them in the core, which made every bench of the
extracted core much slower. Our first merge wrote each group of parallel fingers as one
device with ng fingers. The core bench at ss_hot then read 16.0 dB against 15.1 dB for Magic's own
netlist (on commit a1a83ae, the last with that merge), because with pre_layout=0 the kit's model divides the fringe capacitance by ng, so a
16-finger switch unit showed 38.6 fF of gate capacitance instead of 53.6 fF. The merge now writes
only fingers that are equal in every respect as one device with m, which keeps the mismatch of each
group. The core bench at ss_hot on commit 6dd7fc3 read 15.116 dB with it and 15.113 dB with Magic's
own netlist.

Gate bias late at wake-up
-------------------------

gbias was held at VSS in power-down and settled 581 ns after enable at ss_cold, 20 ns before the
conversion bench starts its LO. The replica's 30 µA mirror current comes from IBLO, which the CML
swing reference delivers only about 250 ns after enable, and it then charges about 5 pF of gate
lines and coupling caps. gbias now waits at VDDA in power-down, falls by 0.1 V through the replica
at enable and settles 402 ns after enable (wake bench at ss_cold with gbias probed, schematic core,
for commit a1a83ae, which made the change, against its parent).

LO start kicks the CML tail mirror
----------------------------------

When the LO starts, the 2fLO ripple on the CML tail couples through the 304 µm tail's gate-drain
capacitance into the mirror gate, which sits behind a 2 µm pass gate. The gate rose by 20 mV at
ss_cold, the supply current stepped by 19%, and the gate lines and their bias followed, so the
macro needed 70 to 90 ns to recover from the LO start. conv at ss_cold read 1.36% of supply current
error at the instant the clamp opens (conv at ss_cold on commit e6ec1cc). A 2 pF cmim on the mirror
gate brought that to 0.31% (and the common-mode error from 6.1 to 3.3 mV) at a cost of 0.13 dB of
gain (conv at ss_cold on commit 7e33a8a).

The same capacitor then slowed the wake-up with the LO idle: the supply current at the instant the
clamp opens was 1.09% from its settled value at ss_cold, against 0.005% before (wake at ss_cold on
commits 7e33a8a and e6ec1cc). Both halves of the
2 µm pass gate in front of the mirror gate sit near mid-supply at 1.08 V, so the gate charged
through a large resistance. The pass gate is now 8 µm (NMOS) and 16 µm (PMOS), and the error is back
to 0.005% (wake at ss_cold on commit b78ce2e). With the LO running, conv at ss_cold then read 0.14%
and 3.0 mV at the release (CI run of 2026-12-24 on commit b78ce2e).

TIA output common mode latched at VDDA
--------------------------------------

The TIA's operating point settled with both outputs at VDDA. A high output common mode reaches the
OTA inputs through the feedback resistors and cuts off the PMOS input pair, and then nothing pulls
the first-stage outputs up. A fixed 20 µA PMOS current into each first-stage output keeps the second
stage on. The same hazard exists at enable. The wake bench's first figures could not show it, because
they compared the common mode with its own settled value, so outputs latched at a rail read 0 mV. The
wake bench now also holds the settled IF common mode against VDDA/3 (project row wake_settled_cm,
30 mV). It reads 4.55 mV at ss_cold (CI run of 2026-12-25 on commit 2e34968), and read 241 mV with
both outputs tied to VDDA through 20 Ω in a scratch copy of the bench on commit b06fc3c.

TIA phase margin with every switch off
--------------------------------------

With all switches off (LO idle, and part of each cycle at ss_hot) the differential margin at ff_hot
fell below the 45° row, in a run before the project's first commit that was not kept. By calculation
the feedback network (RF with CF, and the 4 pF across the inputs) has a pole near 35 MHz and a zero
near 226 MHz, which cost about 37° at crossover. The nulling resistor was raised from 100 to 500 Ω,
which places a left-half-plane zero near 0.5 GHz. The worst differential margin is now 59.9°
(ss_cold, the worst of three source states, CI run of 2026-12-25 on commit 2e34968).

Beta multiplier and CML reference
---------------------------------

The first beta-multiplier PMOS (8 µm by 2 µm) needed a large source-gate voltage and left the mirror
close to triode at ss_cold. It was widened to 16 µm at 1 µm.

The loop that forces 0.45·VDDA across the CML reference had a systematic error from a drain-voltage
mismatch between a 1 µm load and a 0.5 µm reference PMOS. Both are now 1 µm long. With a 10 µA tail
into its 2 pF compensation the loop then settled too slowly at ss_cold, and a larger tail sped it
up. These runs came before the project's first commit and were not kept.

That tail was a copy of the beta multiplier's mirror on vn, so it had the mirror's Vdsat, and at
ss_cold it sat in triode (Vds 0.134 V against a Vdsat of 0.159 V, 10.5 µA, operating point at
ss_cold on commit 83fae3d). Its margin of 58° was an
estimate with no run behind it. The tail now has its own diode with eight times the W/L, fed by a
PMOS copy of Iref, and the input pair is twice as wide for a lower Vgs. The tail then has 0.149 V
against a Vdsat of 0.100 V at ss_cold and 0.243 V against 0.182 V at ss_hot (operating points on
commit b06fc3c). At ss_cold it carries
10.7 µA while its diode carries 12.3 µA, because an L = 2 µm device still loses some current at
0.15 V. The swing bench opens the loop at fb by double injection, with IBLO into the LO buffer's own
mirror diode, and read 60.7° (ff_hot) to 68.4° (ss_hot), against 65.6° to 73.2° for the old tail
in the same bench, and IBLO moved by 0.4% at most (ss_hot), all on commit b06fc3c with the old tail
typed into a copy. In the CI run of 2026-12-25 on commit 2e34968 it reads 60.6° to 68.4°.

The wider tail first raised the power-down current at ff_hot from 4.24 to 5.13 µA (idd_pd at ff_hot
on commit 83fae3d and with the wider tail before its footers, which was not committed). In power-down
vset floats to VDDA and turns the pair on, and the 32 µm tail leaked 0.9 µA with its gate grounded.
The tail and its diode now sit on footer switches on EN, as in the LO buffer, and the macro drew
4.14 µA in power-down at ff_hot (idd_pd at ff_hot on commit b06fc3c). It
draws 4.74 µA in the CI run of 2026-12-25 on commit 2e34968.

Sequencer outputs unknown during reset
--------------------------------------

With rst_n low from time zero the asynchronous-reset flops saw no edge in Icarus, so en_bias read x
during reset. The outputs are now gated by rst_n as well.

Clamp reopened by a short enable drop
-------------------------------------

The logic bench found that a short drop of the enable could open the clamp before the count had
restarted. The count was cleared from the synchronised enable, two to three clocks after the raw
enable fell, while ready was done_q gated by the raw enable. When enable came back within those
clocks, after ready or across the last two edges of the count, ready rose with the new enable and
fell again a clock or two later, and only then did the count start over. For example, with enable
low for 12 ns across the 34th clock edge, done_q was set at that edge and the clamp opened as soon
as enable returned. A drop between two clock edges was not seen at all, so the count ran on and
ready came less than 34 clocks after the new enable.

The count now starts from a pair of flops that a low enable clears at once and that release through
two clocks, as in a reset synchroniser, and ready is gated by the second of them. The logic bench
read 318 mismatches before the change and none after it (commit 03fbdfc against its parent). The
wake bench at ss_cold still opens the clamp 33.75 clocks after enable (CI run of 2026-12-25 on
commit 2e34968).

Held-phase benches and the real gate waveform
---------------------------------------------

The held-phase benches (noise, ifbw and loop) first held the on-gates at VDDA and the off-gates at
VSS. The held gain times 2/π read 19.70 dB at tt against 15.68 dB from conv (noise and conv at tt on
commit 83fae3d), and 1.76 dB of that gap
was only the reference plane (ring pins against balun primary). The rest came from the gate
waveform. With AC-coupled gates no switch turns fully off: at tt each gate swings from 0.82 to
1.17 V over a ring level of 0.39 V, so its trough sits at the threshold, both switches of a pair
conduct for most of the cycle, and a switch has its peak conductance only for a moment.

The TIA cannot follow 2fLO, so it sees two time averages of the ring: the signal conductance, which
is π/4 times the fundamental of gA − gC, and the load across its inputs, which is the mean of
gA + gC. Each held-phase bench now runs the whole macro with the LO for 40 ns first and measures both
through replica switches driven from the real gate lines. The off gates are then held at the trough
of the gate waveform, and the on gates where a switch carries the trough conductance plus the signal
conductance (1.108 V at tt against a peak of 1.166 V). The mean conductance left over comes from all
four switches conducting near the crossings, and a resistor across the TIA inputs carries it
(5.2 kΩ at tt, 490 Ω at ff_hot, none at ss_cold). The noise bench converts an RF tone at LO + 40 MHz
in the same transient, and the held gain times 2/π agreed with it within 0.11 to 0.32 dB over
the corners (project row held_gain_agreement). The gate levels, overlap resistors and agreement in
this paragraph are from the noise bench at every corner on commit b06fc3c.

The DSB noise figure estimate rose from 9.8 to 11.5 dB over the corners to 11.6 to 16.7 dB, because
the held switches are weaker than with their gates at VDDA and the overlap resistor loads the TIA
inputs, and missed its 12 dB stretch row at tt, ss_hot and ff_hot. The held IF bandwidth at
ss_cold moved from 89.0 to 86.9 MHz. These figures are from noise and ifbw on commits 83fae3d and
b06fc3c, with the first cut's LO drive and the schematic core, and are out of date. The README's
results give them for the redesigned drive and the extracted core.

Operating point only through the transient fallback
---------------------------------------------------

iso and loop reached their operating point at ss_cold only through ngspice's transient fallback,
after gmin and source stepping had failed, and loop's AC runs were linearised around that point. The
first loop log named a node of the bias strings as singular, but the fallback stayed after the
strings became single bent resistors. The cause was not isolated. A deck of only the bias, the LO
buffer, the ring and the TIA fails the same way at ss_cold and at no other corner, and passes with
the LO buffer replaced by its mirror diode. Partial nodesets of the bias and TIA nodes did not help,
and a nodeset of every named net did. A 10 GΩ resistor from every node to ground (.option rshunt)
also does, so iso, loop, noise and ifbw now set it. It moved no node of iso by more than 26 µV at
ss_cold (VLOCM) and lo_rf_db by 0.002 dB (iso at ss_cold with and without the shunt on commit
b06fc3c). A post script counts the
fallbacks in the logs of loop and iso, and the project rows operating_point_loop and
operating_point_iso hold that count to 0.

Sequencer core too small for the stock power grid
-------------------------------------------------

The first floorplan of the sequencer took its core from a utilisation of 30%, which gave a core
49.4 µm wide for the 37 cells (748 µm²) of the sequencer of the time, in a run of the flow while it
was set up, before commit ad5ef40. The platform's power grid then stopped with PDN-0185,
because its TopMetal1 and TopMetal2 straps start 13.6 µm into the core and need 40 µm beyond that.
The core is now fixed at 60 µm square, which leaves the cells about a fifth of it.

Clock tree missing from the final timing of the sequencer
---------------------------------------------------------

The clock tree builder names its buffers and nets after the clock net, here pins_in[0], with bare
brackets (clkbuf_0_pins_in[0]). write_spef escapes the brackets, and read_spef in the final report
then found none of those pins (36 warnings STA-1648 and STA-1650). All four clock nets were only
partly annotated, so the final slacks left out part of the clock wiring. A script after the clock
tree step (`flow/clock_names.tcl`) now renames them without brackets, and the final report reads the
whole SPEF. The worst clocked setup slack moved from 14.76 to 14.71 ns, and the worst figures of the
flow (5.08 ns setup on the asynchronous bound, 0.10 ns hold) did not move (make flow on commit
ad5ef40, with and without the script). ``make flow`` on commit e7666f9, after the count was
changed, reads 5.13 ns and 0.14 ns.

Testbench slips
---------------

The start-up bench first read a core stuck at zero current as settled, because its last
out-of-band time was the start of the run. It now reports such a core as never settled (2e6 ns),
which a run without the injector shows at ss_cold.

The conversion bench first ran its transient with a 1 ps print step, which ngspice also takes as the
largest time step, so the run at typical took far longer than CI allows. The print step is now 1 ns,
and the time step during the LO is set by the truncation error. conv printed 69028 timepoints at tt
(signoff sim conv at tt on commit 9eda697).

The LO-path sign first read −1 at every corner (conv on commit 181c0b0). The step source in the bench was connected with its
positive node toward the balun, so it stepped the CML input down. The source now steps the input up.
The same sign check first looked at the switch gates 90 ns after the step, by which time the gate
coupling network (9 ns) has let the step decay, so it now reads the CML outputs.

LO a little off 5.8 GHz
-----------------------

Every bench drove the LO as a trapezoid of 172.41 ps period, which is 5.80013 GHz. The IF of a tone
at 5.84 GHz then sat at 39.87 MHz, and its phase slid by 1.2° every 25 ns against a 40 MHz
reference. Over the 25 ns windows of the conversion benches this costs nothing measurable, but over
the 200 ns window of the first two-tone run the slide spread each tone into the bins beside it, where
the products sit, and read the transistors' IIP3 at −10 dBm at typical (a trial of the two-tone deck
before commit a1038b3, which set the LO). The period is now
172.4138 ps and the pulse width 61.2069 ps, so the LO is 5.8 GHz to better than 1 kHz.

Two-tone products buried in the settling of the gate bias
---------------------------------------------------------

With the LO exact, tones at LO + 40 and LO + 45 MHz still read products only 46 dB below the tones at
ss_cold, through the whole macro and through the ring alone between ideal sources (trials of the
two-tone decks before commit a1038b3). Halving both tones
moved them by 0.9 dB instead of 6 dB, so they were not intermodulation. The gate bias is still
settling from the LO start 50 ns into the run, the conversion drifts by a few percent over the
200 ns window, and a rectangular window spreads that drift into the bins next to each tone, which is
where 2f1 − f2 and 2f2 − f1 fall with a 5 MHz spacing. The second tone is now at LO + 55 MHz, so the
products at 25 and 70 MHz sit three bins from the tones, the record is read through a Hann window,
and the window starts 100 ns into the run. By calculation a 3% drift then leaks about 74 dB below
the tone.

Held-phase probes left at the old switch unit
---------------------------------------------

The conductance probes of the held-phase benches (noise, loop and ifbw) are copies of one switch
unit. They stayed at 30 µm when the switch units were widened to 40 µm, so the overlap conductance
that those benches put across the TIA inputs was three quarters of the real one. The probes now
match the ring's unit.

OTA gain of the model taken with the TIA inputs open
----------------------------------------------------

The first model took the OTA's gain with its loop opened and nothing but the TIA's own network at
its inputs. In the macro the ring sits across those inputs, and through the feedback resistors it
loads the OTA outputs, so the gain at 40 MHz was 18.0 in the AC run and 16.8 in the two-tone run at
ss_cold. The model read the conversion gain 0.8 to 1.8 dB above the transistors. Both are from trials
of the model bench before commit a1038b3, which added it with the ring's conductance. The AC run now has
the ring's mean conductance, from the ring run at the same corner, across the TIA inputs.

Release common mode read on the LO ripple
-----------------------------------------

The conversion bench sampled the IF common mode at the instant the clamp opens. The common mode
carries about 10 mV of LO ripple, so the row release_cm_conv read the ripple at the LO phase of that
instant: 9.996 mV at ff_hot against its 10 mV limit once the LO was set to exactly 5.8 GHz, while
the mean over the 5 ns before release was 0.07 mV from its settled value (conv at ff_hot on commit
50ac317). The bench now averages the common mode over those 5 ns, as it already did the supply current.
The sign-off tool then took the 0.2 mV that the row reads for a figure printed without its unit
prefix, so the bench lists its release errors as printed.

IF bandwidth judged on a held copy with a 100 Ω source
------------------------------------------------------

The first IF bandwidth bench held the switches in one LO phase and drove the TIA from a 100 Ω rppd
standing for the ring. It read 79.4 MHz at ss_cold (CI run on commit e46035b), while the converted
IF of the core bench at ss_cold fell 3 dB from its 20 MHz value near 53 MHz (``make if-sweep``,
commit 6fe7de9). The TIA's closed-loop pole is GBW / (1 + ZF/ZS), so it moves with the source, and
the running ring shows only 43 to 79 Ω at its IF pins over the corners (noise bench, CI run of
2026-12-25 on commit 2e34968). held_gain_agreement compared gains from the ring's pins, where the
source does not enter, so it could not see the error. The bench ``ifbw`` now converts six RF tones
at once through the whole macro and reads the −3 dB point against the lowest tone: 42.2 MHz at
ss_cold (CI run of 2026-12-25 on commit 2e34968), which missed the 60 MHz stretch row. After the
front end's redesign, with the ring showing 102 to 135 Ω, it reads 60.72 MHz (``signoff run
signoff/downconv.toml`` on commit 8ca0a56). The held-phase benches (noise, loop) take their source from the impedance
measured at the ring's IF pins in the same deck.

A held-gain check that could not see its source
-----------------------------------------------

When held_gain_agreement first compared the gains from the source EMF, it referred the held copy to
the open-circuit EMF that the RF source and balun show at the ring's RF pins. A copy of the noise
bench's tt deck with its held source forced back to 100 Ω (a scratch run on commit ed37cdf) read
that gap at 0.31 dB, inside the row's 1 dB, because the RF plane is the same in both copies.
Referred to the held copy's own open-circuit IF EMF, the same wrong source reads 3.95 dB and fails
the row, and the corrected deck reads 0.22 dB at tt and 0.43 dB at ff_hot (commit ed37cdf).

That IF-EMF half still could not see a wrong source in the bench as it runs, because the held
source is solved for the impedance that the running ring shows, so the held copy's gain from its
own IF EMF agrees with the conversion's by construction. A source forced to 100 Ω never occurs
there. held_gain_agreement now keeps the ring half only, and noise_gain_agreement compares what the
noise estimate rests on, the gain from a small source in series with one OTA input to the IF
output, in the running ring and in the held copy (0.04 to 0.33 dB over the corners, noise on commit
4f626a3).

Noise figure referred to an ideal commutating ring
--------------------------------------------------

The first noise estimate scaled the held-phase output noise by π²/8, the factor of an ideal
commutating ring. The switches here overlap at every corner and never turn off at the hot ones, so
the ring converts less than that factor assumes. Referred instead to the RF source's noise in both
signal sidebands, carried by the conversion simulated in the same deck, nf_dsb read 17.5 dB at tt
and 20.0 dB at ff_hot, where the ideal factor gives 14.5 and 16.7 dB (CI run of 2026-12-25 on commit
2e34968, source noise at the corner temperature). Referred to the source's noise at 290 K it reads
17.66 dB at tt and 21.30 dB at ff_hot (noise, signoff sim on commit 4f626a3). The first open item blamed the overlap resistor across the TIA inputs; the breakdown of
the output noise at 40 MHz gives the OTA input pair 66 to 72% and its loads 16 to 21% in the same
run, so the OTA is the cause (open item nf_dsb_ota).

A model ring that was linear in its RF
--------------------------------------

The first model's switches followed a tanh of the LO voltage alone, so the ring was linear in its RF
and every third-order term sat on the OTA, with c3 fitted to a whole-macro two-tone at LO + 40 and
LO + 55 MHz. At LO + 40 and LO + 41 MHz it read 3.69 dBm at ss_hot (CI run on commit e46035b) where
the transistors read 0.66 dBm (``make twotone``, commit a1038b3). Each switch now follows a tanh of
its own gate-to-channel voltage with a body term, fitted to a switch unit's sweep at the gate levels
that the CML reaches, and the OTA's third order comes from the TIA's own two-tone. The model reads
0.20 to 0.88 dB above the transistors at LO + 40 and LO + 41 MHz at every corner (``make signoff``
and copies of the ``make twotone`` bench at reltol 1e-5 on commit 6736882). The transistors' 0.66
dBm above was read at reltol 1e-3, which reads high (section Transistors' two-tone resolved at
reltol 1e-3).

The model's third order at fast and hot
---------------------------------------

The project row model_iip3_agreement holds the model's IIP3 within 1.5 dB of the transistors' at the
comparison tones, LO + 40 and LO + 60 MHz, in the same run. It is missed only at ff_hot, after three
attempts:

1. A cubic on the OTA's input stage, a0 (vd − c3 vd³), fitted to the TIA alone at 40 and 41 MHz: the
   model read 1.75 dBm against the transistors' 5.01 dBm, 3.27 dB apart (commit 875cf2e).
2. A cubic on the second stage: the model's lower and upper products changed places against the
   transistors', so the fit could not match both (a trial of the model bench at ff_hot, not
   committed).
3. The output stage's cubic in two parts, one at the node of the first pole and one at the output,
   fitted to the TIA alone at 40/41 and 40/60 MHz: the model read 3.46 dBm against 5.01 dBm, 1.55
   dB apart (signoff sim model --corner ff_hot on commit eac8625, and the CI run of 2026-12-25 on
   commit 2e34968). With the model's LO taken from the settled ring run it reads 3.17 dBm against
   5.01 dBm, 1.84 dB apart (signoff sim model --corner ff_hot on commit b95b4d3).

At LO + 40 and LO + 41 MHz the model (3.40 dBm, CI run of 2026-12-25 on commit 2e34968) and the
transistors (3.65 dBm, ``make twotone`` on commit ca794aa) agree at ff_hot. Only the transistors'
products at 20 and 80 MHz, which the 40/60 tones make, move with their frequency there, and no term
of the model's OTA follows them. The row stayed open until the front end's redesign, after which it
read 0.20 dB at ff_hot (signoff run signoff/downconv.toml on commit 8ca0a56); it reads 0.34 dB there
on commit 6736882. The 3.65 dBm of ``make twotone`` above was read at reltol 1e-3.

The model bench's TIA deck on a transient operating point
---------------------------------------------------------

The TIA deck of the model bench reached its operating point at ss_cold only through ngspice's
transient fallback, and the bench did not look for it. It now fails on a "Transient op" line in any
of its logs. The deck sets a 10 GΩ shunt from every node (as iso, loop, noise and ifbw do) and skips
gmin stepping, which failed at every corner tried, so source stepping converges.

Model runs resolved too coarsely
--------------------------------

The model's intercept runs at reltol 1e-4 with 10 ps steps read the intercept 0.6 dB low at typical
against gear at reltol 1e-6. Steps of 6 ps or less read within 0.05 dB (−20 dBm) and 0.15 dB (−25
dBm) of it in an eighth of the time. These were trials of the model's runs at tt for commit 3abde0f,
which set the 6 ps steps.

An open source in the loop bench
--------------------------------

The loop bench first found its held source resistor from the held impedance with the source open,
shorted and at one unit. With the source open the RF pins are left to the switches alone, and the
operating point fell back to a transient one at ss_cold. The resistor now comes from the source at a
quarter, one and four units, since the held impedance is bilinear in it.

An AC sweep of two points
-------------------------

The noise bench read the RF balun's open-circuit EMF from an AC sweep ``lin 2`` at 5.84 GHz, and
ngspice gives one point for that. It now sweeps three points and takes the last.

Intercept lost to a step-up RF balun
------------------------------------

The first front end with switches that turn off stepped the RF balun up to n = √2 (a 2 nH secondary
tuned with 0.125 pF), drew the switches as units of 20 µm in 8 fingers with a gate-bias replica of
10 µm, and raised the feedback resistor to 658 Ω. In a scratch copy of the conversion bench on the
schematic core, with 75 fF and 57 fF stand-ins for the gate and CML wiring, it gained 1.3 to 3 dB
from the source EMF at every corner and lost no gain at the primary, but a scratch two-tone at LO + 40
and LO + 41 MHz read −2.04 dBm at ss_cold and −1.89 dBm at ss_hot, where today's design read 1.23
and 1.74 dBm in the same bench. These were trials before commit 69e3e48. The step-up puts more IF
on the OTA's output for the same available power, and the OTA sets the intercept (next entry), so
the balun stayed 1:1.

Intercept set by the OTA's output level
---------------------------------------

With the same scratch benches at ss_hot and tones at LO + 40 and LO + 45 MHz, today's ring behind a
linear stand-in TIA (a VCVS OTA with the same feedback network) read +7.3 dBm against +1.1 dBm with
the real OTA, so the OTA's third order sets the intercept there. The ring with 40 µm units and a
10 µm replica then read −1.21 dBm with a 560 Ω feedback resistor and −1.96 dBm with 620 Ω, and 0.13
dBm with the 470 Ω resistor, each about 1 dB lower for every dB more of IF. These were trials before
commit 69e3e48. The feedback resistor stays at 470 Ω, and the redesigned front end takes its extra
gain from the source EMF at that resistor, which leaves the model's intercept above 0 dBm at every
corner with less margin than before. The intercept target of +3 dBm needs the OTA's own redesign.

Switches near threshold at ss_cold
----------------------------------

Switches of 20 µm units with a 7.5 µm replica sit only 44 mV above threshold at ss_cold, where the
replica's current density gives the least offset. Behind the linear stand-in TIA that ring alone read
−0.04 dBm at ss_cold (LO + 40 and LO + 45 MHz, scratch trial before commit 69e3e48), because the
switches spend much of the cycle near threshold, where the signal modulates their conductance. The
30 µm units with 3 µm CML loads raise the gate swing, and keep the peak overdrive near 0.25 V there.

Conductance probes swamped by the gate current
----------------------------------------------

With switches that really turn off, the transient conductance probes of conv and core (two switch
units per gate line, 5 mV either side of the ring's level) read their least conductance at or below
zero at tt, and the core bench failed. The difference of their drain currents was set by the solver's
error on the gate's displacement current, about 0.4 mA at 5.8 GHz, not by the channel. The ratio is
now read quasi-statically: the gate's trough and peak come from the transient, and the conductance
at those levels from one probe unit held at each level (conv) or swept in DC (core).

Model compared at the wrong ring level and on coarse records
------------------------------------------------------------

A wider OTA output stage raised the transistors' gain at the hot corners, and the model's gain then
fell 0.97 dB short of it at ff_hot_lv (scratch runs of the model bench in a copy of the project
with that OTA). Three faults of the model bench were behind it, none of them in the model itself.

The ring's block run held its RF and IF pins at VDDA/3, while the ring in the macro sits at the
TIA's output common mode, 22 to 29 mV below VDDA/3 at the hot corners and 5 to 12 mV below at tt
and ss_cold. The switches then carry more overdrive in the macro than in the fit. A run of the
transistor core ahead of the model's TIA read the model's balun primary (41.1 against 37.3 mV for
the transistors at ff_hot_lv), so the fit of the ring, not the TIA, was wrong. The bench now reads
the TIA's output common mode from a short run of the TIA alone (``bench/model/level.sp``) and holds
the ring run, the switch unit's sweep and the model's TIA at that level.

The transistors' comparison ran at reltol 3e-3 with steps up to 17 ps. A piecewise-linear record on
such steps loses a few percent of the 5.84 GHz primary, so the transistors' gain read 0.3 dB high
at ss_hot, where even the ideal source EMF read 0.8% low. At reltol 1e-4 the gain and the
intercept moved less than 0.05 dB against 1e-5, and rshunt lets the operating point at ss_cold
converge at that tolerance. The model's own record, on a 10 ps grid, read its primary 1.4% low for
the same reason, so the model's gain read 0.13 dB high. It now steps and samples at 2 ps.

With the circuit of commit 2b28dec the model's gain agrees with the transistors' within 0.12 dB at
every corner, where it read 0.46 to 0.89 dB (``signoff sim signoff/downconv.toml model`` at each
corner, before and after).

Intercept lost at the hot end of the low supply
-----------------------------------------------

With the fifth corner of the sign-off (fast devices, 1.08 V, 125 °C) the model's intercept read
−1.34 dBm, and the transistors' two-tone at LO + 40 and LO + 41 MHz −1.84 dBm at −20 dBm per tone
(``signoff sim bench/twotone.toml twotone --corner ff_hot_lv`` on commit 2b28dec).
The beta multiplier's current rises with temperature, so at 125 °C every OTA device carries about
1.6 times its typical current while the supply is at its low end. At that corner the 96 µm output
NMOS needed 0.23 V of saturation voltage at 2.45 mA against 0.33 V at its drain, which the output
swing at −20 dBm per tone takes well below, the input pair sat 2 mV into triode under a first-stage
output of 0.51 V, and the CMFB pair sat 15 mV into triode. The TIA's own two-tone (40 and 41 MHz,
348 µA per tone from the ring's 69 Ω) read −35.7 dBc at that corner against −47.4 dBc at tt.

In that TIA two-tone, 30% more output current changed nothing, and a smaller Miller capacitor lost
0.9 dB. Output NMOS of 192 and 288 µm read −41.0 and −43.3 dBc, and the 288 µm stage with first-stage
loads of 28 µm in place of 20 µm read −45.1 dBc, with every device of the OTA saturated by at least
50 mV (scratch runs in copies of the project on the circuit of commit 2b28dec). The wider output
stage also lowers the first-stage output, which frees the input pair.

That OTA raised the TIA's loop gain at low frequencies more than at 60 MHz, so the converted IF
response at ss_cold fell 3 dB at 57.6 MHz against the primary, below the 60 MHz stretch row that it
had met (a sign-off run of that circuit before its commit). A tail of 44 units for the input pair
read 60.4 MHz and one of 48 units 63.0 MHz (ifbw at ss_cold in copies of the project), each with the
CMFB's tail at half of it. The OTA now has the 288 µm output stage, 28 µm loads with the CMFB's
mirror diodes at 14 µm to keep its 1:2 ratio, and a 0.96 mA tail. The TIA's two-tone reads
−44.0 dBc at the hot end of the low supply, and the supply current at tt rises by 0.24 mA.

Against the first OTA, the TIA's own products fell from −47.6, −46.1, −44.3, −42.9 and −35.8 dBc to
−53.8, −49.1, −52.7, −50.3 and −44.0 dBc at tt, ss_cold, ss_hot, ff_hot and ff_hot_lv (scratch runs
on both circuits), and the model's intercept rose from 3.14, 0.94, 0.56, 2.38 and −1.34 dBm to 4.99,
1.94, 3.11, 5.61 and 2.40 dBm (``signoff sim`` of the model bench on the first and ``make signoff``
on commit 2e0dc18). The input pair's margin over its saturation voltage at ff_hot_lv went from −2 to
101 mV and the output NMOS's from 102 to 137 mV.

Transistors' two-tone resolved at reltol 1e-3
---------------------------------------------

The transistors' two-tone of ``make twotone`` ran at reltol 1e-3, as the conversion bench does, and
read the intercept high. At ss_cold on the circuit of commit dfa0d3e it read 1.91 dBm at 1e-3 and
1.05 dBm at 1e-4 with rshunt (−20 dBm per tone, ``signoff sim`` of the bench and of a copy), so the
records showed margin where there was less. At 1e-4 the run at ss_cold stopped with "Timestep too
small" near 311 ns at a node of the bias block's resistor string, and rshunt of 10 GΩ, as in the
loop, noise and isolation benches, let it through. The bench now runs at the sign-off's reltol of
1e-4 with rshunt. At ff_hot_lv a run at reltol 1e-5 read the intercept at −20 dBm 0.02 dB below it
(``make twotone`` and a copy of the deck at 1e-5 on commit 2e0dc18), and that one corner was taken
to show that 1e-4 was resolved. It is not: on commit 6736882 copies at 1e-5 read the intercept at
−20 dBm per tone 0.22 dB lower at ss_cold (1.71 against 1.94 dBm) and 0.10 dB lower at ss_hot, and
at −25 dBm 0.30 and 0.46 dB lower, within 0.04 dB at the other corners (``signoff sim`` of the
copies and ``make twotone``). The documents give the figures at 1e-5 beside those of the bench.
The bench stays at 1e-4, because a run at 1e-5 takes about 110 min and grows to 6.5 GB or more in
its second transient, where the kernel ended two of six runs at once for want of memory; the
tolerance stays an open item (twotone_tolerance).

IF clamp across the outputs of a closed loop
--------------------------------------------

The clamp was one 10 µm NMOS across OUTP and OUTN, and the TIA's loop stayed closed while it was
on. The loop holds the outputs at the input current times the feedback, and its closed-loop output
impedance sits below the switch's, so the switch only loaded the outputs. For one current into the
TIA inputs with the LO idle, the clamped IF read 1.97, 0.81, 1.53, 3.65 and 2.70 dB below the open
one at tt, ss_cold, ss_hot, ff_hot and ff_hot_lv (the clamp bench, ``signoff sim`` on commit
327b5ad). No bench had read the differential IF while the clamp was closed.

A switch across the OTA's first-stage outputs, beside the one across the outputs, kills the loop's
gain at tt but not at ss_cold, where those nodes sit at 0.55 V and the switch's gate has 0.53 V of
drive. A 2 µm switch there read 6.2 dB at tt and 0.9 dB at ss_cold, 20 µm with the output switch
at 40 µm 31.1 and 5.2 dB, and 80 µm with 40 µm 49.4 and 9.9 dB (the clamp bench on copies of the
circuit of commit 327b5ad). Switches across each feedback resistor (INP to OUTN, INN to OUTP) sit
at VDDA/3 with 0.72 V of gate drive at ss_cold, and with them the loop itself holds the outputs at the input
current times a few ohms. Of 40, 80 and 120 µm they read 16.3, 21.9 and 25.5 dB at ss_cold (same
copies). The clamp now closes two 120 µm switches across the feedback resistors and the 10 µm
switch across the outputs, which adds 0.2 dB but ties the outputs together. The clamped loop keeps
53.2° of differential margin at ss_cold, and the clamp holds the IF 25.5 dB below the open one there
(``signoff run signoff/downconv.toml`` on commit 6736882).

Clamp bench on the transient fallback
-------------------------------------

The first clamp bench reached its operating point at ss_cold only through ngspice's transient
fallback, which the sign-off noted in the CI run on commit a835f5a, as the loop and isolation
benches once did. The bench now has rshunt of 10 GΩ and converges by source stepping there, and
clamp_hold moved by less than 0.001 dB (the CI run on commit 6339504).
