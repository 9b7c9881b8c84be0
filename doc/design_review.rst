.. ----------------------------------------------------------------------------------------------------------
.. design_review.rst   Design review of the Cuydel plan: cases and fixes
.. ----------------------------------------------------------------------------------------------------------

Design review
=============

The plan was reviewed against the requirements before any circuit was designed. Each case below was worked
through the plan step by step, and the plan was fixed. A second reading of the plan added S1 and S2. doc/review.md names the run or test that covers each case today.

The table lists each failing case, its severity, the fix and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test
   * - R1
     - A synchronous divider clear held while div_rst is high stops clk_upd, and the logic that would drop div_rst never sees another edge.
     - cold start hangs
     - A one-shot turns div_rst's rising edge into a two-cycle clear; div_rst launches on clk_upd's falling edge.
     - div16 bench
   * - R2
     - The reference is taken after IBUF, so the loop aligns ckret with IBUF's output: 17 to 30 ps of static error at the pins.
     - binding row missed
     - B_ref takes ckin at the pins; ckret carries a dummy IBUF load.
     - loop bench
   * - R3
     - Phase error wrapped to [0, T): a dither of -1 and +2 ps reads 499 and 2 ps.
     - false pass
     - Wrap into (-T/2, T/2] about the nearest reference edge.
     - unit tests
   * - R4
     - A search step at f = 16 moves the tap of a side carrying half the current: runt or doubled spine edges.
     - spine glitches
     - Search on interval boundaries, weights before the select when a side empties, select first when it fills.
     - handover bench
   * - R5
     - Threshold 2 with a latency of 3 dithers 1.5 steps and never settles within 10 ps with 6 ps of offset.
     - relock row missed
     - Threshold 2 only until the first reversal; lock needs the next 32 updates within 10 ps.
     - model (open)
   * - R6
     - A 524 ps line at 1.6 GHz still holds a rising change for two phases in three, so the out-of-range flag stays low.
     - flag missed
     - The search also finds the neighbouring falling change and checks their distance against the range.
     - logic bench
   * - R7
     - Register writes into a stopped clock are lost; P read bit by bit while stepping is torn; LOCK reads 1 with ckin stopped.
     - wrong register values
     - Staged fields taken at the first update, handshaken snapshot, clock-alive bit.
     - logic bench
   * - R8
     - WAKEWAIT of 8 updates (64 ns) is shorter than 100 ns of tail settling; the waking divider can miscount.
     - corrupted counts
     - bias_ready, and a latch clock gate opened from it.
     - bias bench, logic bench
   * - R9
     - A count frozen at -3 under threshold 4 meets threshold 2 at wake; GUARD 15 or P of 480 wraps the even select.
     - stuck or wrong step
     - The count clears when the threshold changes; fields bounded.
     - RTL test, logic bench
   * - R10
     - An HBT clock pair under HBT data pairs saturates below 1.87 V at -40 C, and 1.71 V at -40 C is in range.
     - latches fail cold
     - One HBT level on vcc with NMOS clock pairs; the ss_cold corner is locked.
     - every corner row
   * - R11
     - HBT pairs switch over +-44 mV of a 300 mV input, so the 32 currents step: largest step 3 to 5 times the mean.
     - fine step row missed
     - Each pair's current takes at least 1.5 Td from 10 to 90%.
     - line benches
   * - R12
     - A whole-loop transient of 480 ns is 20 to 40 minutes a corner; the 480-position line in the model benches adds hours.
     - CI over its time
     - Short characterisation decks, loops capped near 60 updates, CPU seconds printed, two-run form past 30 minutes.
     - CI time (partly open)
   * - R13
     - At threshold 2 and latency 3 the tracking bandwidth of a 1-step modulation is 0.108 to 0.118 of the update rate.
     - bandwidth row missed
     - Tracking threshold 4 to 15; threshold 2 only until the first reversal.
     - model (open)
   * - S1
     - Slow single-pole coarse cells multiply a pulse-width error about 2.1 times a cell at ss: 0.2 ps at tap 0 is 7% duty at tap 7.
     - duty row missed
     - DC blocked in every coarse cell (AC-coupled output stage); three settled stages at the same current.
     - tap_duty row
   * - S2
     - The fine-step row stitched from 16 tap delays and one weight curve misses the idle pair's coupling at a handover.
     - fine step understated
     - The line benches step the complete line through every position with the clock running.
     - line benches
