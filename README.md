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

All figures are from transistor-level schematics (no block is drawn yet), with the kit's rppd and cmim
and estimated wire loads, in the sign-off run `signoff run signoff/downconv.toml` of RESULTS_RUN. The
corners are tt (1.2 V, 27 °C), ss_cold (1.08 V, −40 °C), ss_hot (1.08 V, 125 °C) and ff_hot (1.32 V,
125 °C).

RESULTS_TABLE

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
would rather not build an inverter into every block. The circuits in `spice/` are hand-written,
except the long resistor strings of `spice/bias.spice`, which a short script typed out before the file
was edited by hand (the script was not kept).

The switch gates are AC-coupled. The first cut drove them straight from the CML outputs, and then the
gate can never rise above VDDA while the switch source sits at VDDA/3, which left every switch off for
half the LO cycle at ss_cold (`doc/failures.rst` has the numbers). The gate lines are now biased through
4 kΩ from a replica of one switch unit whose source sits at VDDA/3, so the gate mean follows Vocm + Vt
at every corner. The LO balun's centre tap (VLOCM) moved from 0.7·VDDA to 0.85·VDDA for CML tail headroom.

## Sign convention

LO, RF and IF are positive when the P net is above the N net. The conversion bench takes the RF phase at
RFP − RFN, the LO phase at the switch gates and the IF phase at the outputs, each by a DFT over whole
periods, and prints θ = φRF − φLO − φIF as `if_phase_deg`. It holds only the lag of the ring and the TIA
(30° to 40°), and a swapped ring, TIA or IF connection reads near 180°. The LO path's sign comes from a
DC step through the CML, and each balun model's polarity from a step at its primary (P1 and S1 dotted).
The chirp bench prints θ against the product of RF and LO at the ring, and the sign of fRF − fLO.

## Using it

`signoff` is the sign-off command that this project needs and does not contain; it is installed on the
project's machines (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has failures, all of them on the list of open items in `signoff/pending`, and CI
prints that list.

| command | what it does |
| --- | --- |
| `make conv` | builds the sequencer and converts a 5.8 GHz tone at typical, printing the conversion gain |
| `make test` | the whole check: build, measurement tests, `signoff run` on every configuration in `signoff/`, and the open items |

CI runs `.ci/run`, which installs Tcl and make from Debian and calls `make test`. It needs ngspice 45
with d_cosim and its Icarus shim `ivlng.vpi`, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT` and
`signoff`, which come with the machine.

## Layout of the project

| folder | contents |
| --- | --- |
| `spice/` | one block a file |
| `bench/` | ngspice testbenches, the port models and the sequencer's d_cosim wrapper |
| `rtl/` | the wake-up sequencer |
| `meas/` | Tcl measurements (tone amplitude and phase by DFT, beat frequency, isolation), run after the conv, chirp and iso benches |
| `tests/` | the measurement tests (`tests/meas.tcl`) and their hand-written input cases |
| `signoff/` | the configuration, the copy of the locked limits and the open items |
| `doc/` | design review table and design failures |
