Design review
=============

The plan of the downconverter was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through the plan by hand (headroom, range, stability and start-up at the
worst corner, the sequencer's edges, the CPU time of the longest run) and reported only faults that
they could show. A second reading of the plan against the specification added two more cases
(12 and 13). The plan was fixed for every case, and no limit of the specification was eased.

Severity A breaks a binding row, B breaks a stretch row or hides a fault, C costs time.

.. list-table::
   :header-rows: 1
   :widths: 4 4 34 28 30

   * - No.
     - Sev.
     - Failing case
     - Fix
     - Test or run
STATUS_ROWS
