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
     - slice (sl_skew_ps, search_errors): R1_RESULT
   * - R2
     - The array pattern tested each upper bit in one polarity only and never timed a 1-to-0
       output edge on a far-bit mismatch.
     - high
     - P for even and ~P for odd entries, a full match before each upper pass, bit 15 first,
       Gray-order index keys.
     - array (errors, t_search_ns): R2_RESULT
   * - R3
     - Latches reopened while the word line was still high, so a row took the next write's bits.
     - high
     - LAT_B and PRE_B fall only after EVAL_S and EVAL_W have fallen; back-to-back writes of
       differing words followed by full-match searches.
     - array: R3_RESULT
   * - R4
     - ctrl launched on the rising edge that closes the latches, a hold race.
     - high
     - ctrl launches its periphery outputs on the falling edge.
     - array: R4_RESULT; flow hold slack not built yet
   * - R5
     - One guard step did not cover sense and stack mismatch.
     - high
     - Replica bits 15 and 14 at about half current, so the replica crosses VREF about one
       matchline fall time after any data row.
     - slice under mismatch, 8 samples x 5 corners: R5_RESULT; slice-mc not built yet
   * - R6
     - Supply ripple against a fixed VREF moved the needed strobe by more than a step.
     - high
     - Replica margin of R5; ripple trough held through calibration, then a 5.25 ns ripple over
       22 searches.
     - ripple: R6_RESULT
   * - R7
     - Temperature and VREF drift after calibration.
     - medium
     - Drift term in the replica margin; ``cal_force`` and ``cal_code_in`` for chip test.
     - drift run not built yet
   * - R8
     - Late codes fired the strobe in precharge and the fallback code was unsafe.
     - high
     - Delay range so that code 15 fires inside the high phase at slow; STROBE = dline AND EVAL_S.
     - dline (range_max_ns at 5 corners): R8_RESULT; replica-open run not built yet
   * - R9
     - Reset release not synchronised.
     - high
     - Asynchronous assert, two-flop synchronised release; the FSM starts at the replica write.
     - logic bench with reset at 20 offsets not built yet
   * - R10
     - CI time.
     - medium
     - Per-bench CPU budgets; each run's CPU time printed.
     - CI: R10_RESULT
   * - R11
     - Binary-weighted starving currents gave steps from 17 to 275 ps.
     - high
     - Fixed long-L starving devices and a binary-weighted switched load.
     - dline (step_ratio at 5 corners): R11_RESULT
   * - R12
     - Sense-amplifier kickback of eight times its budget.
     - high
     - 4 pF MIM on VREF, kickback cancellation in mlsa, 14 more sense amplifiers on VREF in the
       slice.
     - slice (vref_kick_mv, ml_kick_mv): R12_RESULT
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
     - array and slice: S2_RESULT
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
