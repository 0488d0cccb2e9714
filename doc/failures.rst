Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made.

Switch gates DC-coupled to the LO buffer
----------------------------------------

The first ring was driven straight from the CML outputs. The gate can then never rise above VDDA while
the switch source sits at the TIA common mode (VDDA/3), so at 1.08 V the gate-source voltage stops at
0.72 V. The threshold at that source level is 0.55 V at ss_cold and 0.49 V at ss_hot, and the
scratch gate bench of the first cut read an all-off fraction of 48% at ss_cold and an estimated
conversion gain of 3.4 dB (10.4 dB at ss_hot, 14.5 dB at tt) against the 12 dB limit. Widening the
switches beyond 120 µm did not help, because the 160 Ω CML output pole then shrinks the gate swing.

The gates are now AC-coupled through cmim capacitors and biased from a replica of one switch unit
whose source sits at VDDA/3, so the gate mean follows Vocm + Vt at every corner.

LO buffer tail starved at ss_cold
---------------------------------

With a 24 µm input pair the CML tail node fell to 0.07 V at ss_cold, against 0.15 V in the budget.
A sweep then looked better at ss_cold (8.8 dB) only because the starved tail shrank the swing and
raised the gate mean. Widening the pair to 48 µm and the tail to 280 µm raised the tail node to
0.11 V. With the gates AC-coupled, the CML levels were rebalanced for headroom.
