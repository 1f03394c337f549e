One-shot dummy sized on the schematic overshoots on the drawn cell
==================================================================

With the late precharge in place and code 15 raised to 958 ns at tt, the oneshot_recovery bench gave 0.339, 0.617 and 0.357% at tt, slow_cold and fast_hot (extracted). At slow_cold the code 15 pulse 1.5 us after the first was 0.57% shorter (1125.2 against 1131.6 ns at the 1 ns step).
The 20 um dummy was sized on the schematic, where it returned the sink's drain steps to nbias. On the drawn cell the wiring adds 1.8 fF from sinkd and 1.5 fF from qpb to nbias, the dummy's step at expiry overshot, and the expiry of a code 15 pulse lies only about 0.4 us before the next trigger.
A copy of the deck that runs the first two triggers at the 1 ns step gave the second code 15 pulse against the first as below.

.. list-table::
   :header-rows: 1

   * - Dummy width
     - tt
     - slow_cold
     - fast_hot
   * - 10 um
     - +1.42%
     - +1.38%
     - +1.29%
   * - 18 um
     - +0.04%
     - -0.19%
     - +0.18%
   * - 20 um
     - -0.28%
     - -0.56%
     - -0.07%

An 18 um dummy gave 0.272, 0.246 and 0.333%. These runs belong to the second resizing of the drawn one-shot, which is not in the tree (Timing core layout, Resizing on the drawn cell), so the schematic keeps its 20 um dummy, with which its own recovery holds. The same runs show how far the dummy's step at the start holds nbias low through a pulse: code 15 at tt was 868 ns with the 10 um dummy and 958 ns with the 20 um one.
