Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. A second reading of
the plan found four more cases (C1 to C4). Each finding is listed with its failing case, its
severity, the fix or the reason for none, the test or run that covers it, and its result now.
Results name the run that made them; every figure is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 14 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
RESULTS_GO_HERE
