Design review
=============

The plan was reviewed twice before design work, by reading only. Each finding below is a failing
case of the plan, with its fix and the run that must show the fix. "Not built yet" means the run
that covers the case does not exist yet and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - The replica calibrated one mismatch polarity only; a data row mismatching through the
       slower SLB path could read a false match.
     - high
     - SL and SLB from identical gate-plus-driver paths; replica word 0x4000; each trial
       searches 0xC000 and 0x0000 and passes only if both read mismatch.
     - slice (sl_skew_ps, search_errors): not in sign-off yet (the slice is too slow for CI); the periphery block bench gave an SL-to-SLB skew of 0.3 ps at slow, 6 ps worst over 8 mismatch samples
   * - R2
     - The array pattern tested each upper bit in one polarity only and never timed a 1-to-0
       output edge on a far-bit mismatch.
     - high
     - P for even and ~P for odd entries, a full match before each upper pass, bit 15 first,
       Gray-order index keys.
     - array (errors, t_search_ns): pattern built; not met, calibration failed in a partial run
   * - R3
     - Latches reopened while the word line was still high, so a row took the next write's bits.
     - high
     - LAT_B and PRE_B fall only after EVAL_S and EVAL_W have fallen; back-to-back writes of
       differing words followed by full-match searches.
     - array: not met yet (partial run); the phase block bench gave 54 ps and 221 ps of non-overlap at fast
   * - R4
     - ctrl launched on the rising edge that closes the latches, a hold race.
     - high
     - ctrl launches its periphery outputs on the falling edge.
     - array: built in ctrl; not met yet (partial run); flow hold slack not built yet
   * - R5
     - One guard step did not cover sense and stack mismatch.
     - high
     - Replica bits 15 and 14 at about half current, so the replica crosses VREF about one
       matchline fall time after any data row.
     - slice under mismatch, 8 samples x 5 corners: not in sign-off yet; the row block bench gave the replica 261 ps (typical) and 242 ps (slow) behind a data row; slice-mc not built yet
   * - R6
     - Supply ripple against a fixed VREF moved the needed strobe by more than a step.
     - high
     - Replica margin of R5; ripple trough held through calibration, then a 5.25 ns ripple over
       22 searches.
     - ripple: not in sign-off yet (built on the slice)
   * - R7
     - Temperature and VREF drift after calibration.
     - medium
     - Drift term in the replica margin; ``cal_force`` and ``cal_code_in`` for chip test.
     - drift run not built yet
   * - R8
     - Late codes fired the strobe in precharge and the fallback code was unsafe.
     - high
     - Delay range so that code 15 fires inside the high phase at slow; STROBE = dline AND EVAL_S.
     - dline (range_max_ns at 5 corners): met, code 15 at most 1.19 ns; phase and dline give 1.65 ns from clock to strobe at slow in a block bench; replica-open run not built yet
   * - R9
     - Reset release not synchronised.
     - high
     - Asynchronous assert, two-flop synchronised release; the FSM starts at the replica write.
     - logic bench with reset at 20 offsets not built yet
   * - R10
     - CI time.
     - medium
     - Per-bench CPU budgets; each run's CPU time printed.
     - CI: the macro benches do not fit CI yet and run from benches/long.toml
   * - R11
     - Binary-weighted starving currents gave steps from 17 to 275 ps.
     - high
     - Fixed long-L starving devices and a binary-weighted switched load.
     - dline (step_ratio at 5 corners): met, 1.15 to 1.19
   * - R12
     - Sense-amplifier kickback of eight times its budget.
     - high
     - 4 pF MIM on VREF, kickback cancellation in mlsa, 14 more sense amplifiers on VREF in the
       slice.
     - slice (vref_kick_mv, ml_kick_mv): not in sign-off yet; the row block bench gave 1.7 mV on a full-match matchline and about 1 mV on VREF at typical
   * - S1
     - A supply rise after calibration (1.08 V to 1.32 V with no reset) uses up the replica
       margin, and no bench calibrates at one end and searches at the other.
     - high
     - A slice run calibrating at one end of supply and temperature and searching at the other.
     - not built yet (``drift_run``)
   * - S2
     - With the search-line device next to the matchline, a full unmasked match after writing
       the complement shares discharged internal nodes onto the matchline.
     - high
     - The data-gated device sits next to the matchline, the search-line device next to VSS;
       array and slice write the complement, then the word, then search it unmasked.
     - array and slice: not met yet: the first unmasked full matches read mismatch in a partial array run, cause not found
   * - S3
     - An asynchronous reset during a user write switches the muxes while the latches close and
       can write a mixed word or a transient address.
     - high
     - Reset forces only the write enable, search enable and selects low at once; data, key,
       mask and mode selects change only at a falling clock edge.
     - logic bench not built yet
   * - S4
     - At slow process with 1.32 V and VREF 0.76 V the delay range ends near the replica's
       crossing, and saturation hides the lost guard step.
     - high
     - ``cal_fail`` is set when the earliest passing code is 15; range checked at that crossing.
     - ctrl change made; the crossing run is not built yet (``corner_crossings``)
   * - S5
     - No bench holds the extracted row to the function, delay and 300 MHz limits.
     - high
     - A bench with the extracted row, real periphery and the replica at the same loads.
     - not built yet (``mlrow_extracted_bench``)
