Design review
=============

The plan was reviewed twice before design work, by reading only, and the first cut once more on
its netlists and benches (C1 to C4), and the drawn row on its netlists, layout script and records
(D1 to D4). Each finding below is a failing case, with its fix and the
run that must show the fix. "Not built yet" means the run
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
     - slice, 8 samples at each of five corners (CI run of 42891ec, extracted rows): 0 search
       errors and an SL-to-SLB skew of at most 11.5 ps (own limit 20 ps) in all 40 runs. ``make
       slice-mc`` (100 samples at typical and slow, ``doc/runs.md``, 2026-12-26, commit d69e265):
       0 search errors, but the skew reached 19.1 ps at typical and 30.7, 23.9 and 20.3 ps in 3
       of 99 slow samples (sample 98 the largest at both), over the own 20 ps; open
       (``slice_mc_skew``)
   * - R2
     - The array pattern tested each upper bit in one polarity only and never timed a 1-to-0
       output edge on a far-bit mismatch.
     - high
     - P for even and ~P for odd entries, a full match before each upper pass, bit 15 first,
       Gray-order index keys.
     - array at five corners (CI run of 2026-12-25): 0 errors over the 53 searches at every corner; the planned circuit fault on the bit-15 SLB driver is not built (the delay-line fault stands instead)
   * - R3
     - Latches reopened while the word line was still high, so a row took the next write's bits.
     - high
     - LAT_B and PRE_B fall only after EVAL_S and EVAL_W have fallen; back-to-back writes of
       differing words followed by full-match searches.
     - array at five corners: the back-to-back writes of P and ~P entries and their full-match searches read right at every corner; the phase block bench (benches/blocks/phase.sp, measured loads, resized drivers, schematic, 2026-12-26) gave 60 ps and 202 ps of non-overlap at fast
   * - R4
     - ctrl launched on the rising edge that closes the latches, a hold race.
     - high
     - ctrl launches its periphery outputs on the falling edge.
     - array at five corners: met; flow hold slack not built yet
   * - R5
     - One guard step did not cover sense and stack mismatch.
     - high
     - Replica bits 15 and 14 at about half current, so the replica crosses VREF about one
       matchline fall time after any data row.
     - slice under mismatch at five corners (CI run of 42891ec): no search error in the 40 runs,
       matchline difference at least 533 mV (sf). ``make slice-mc`` (``doc/runs.md``, 2026-12-26,
       commit d69e265, extracted rows): typical 100 of 100 runs, least matchline difference
       829.4 mV, codes 8 to 10; slow 99 of 100, least 494.6 mV, codes 8 to 12; no search error and
       no cal_fail. Slow sample 81 stopped at the start, as its deck's stop condition met fin's
       buffer following the supply in the ramp; the decks now stop on fin only after the reset
       edge
   * - R6
     - Supply ripple against a fixed VREF moved the needed strobe by more than a step.
     - high
     - Replica margin of R5; ripple trough held through calibration, then a 5.25 ns ripple over
       22 searches.
     - ripple at five corners (CI run of 2026-12-25): 0 search errors over 22 searches and 0 cell flips at every corner
   * - R7
     - Temperature and VREF drift after calibration.
     - medium
     - Drift term in the replica margin; ``cal_force`` and ``cal_code_in`` for chip test.
     - ``make drift``, see S1: 0 search errors in every direction at tt, ss and ff
   * - R8
     - Late codes fired the strobe in precharge and the fallback code was unsafe.
     - high
     - Delay range so that code 15 fires inside the high phase at slow; STROBE = dline AND EVAL_S.
     - dline at five corners (CI run of 42891ec): code 15 at most 1.38 ns (fs); ``make
       replica-open`` (``doc/runs.md``, 2026-12-25, commit 4215eef): cal_fail = 1
       and 0 search errors at code 15
   * - R9
     - Reset release not synchronised.
     - high
     - Asynchronous assert, two-flop synchronised release; the FSM starts at the replica write.
     - logic bench with reset at 20 offsets not built yet
   * - R10
     - CI time.
     - medium
     - Per-bench CPU budgets; each run's CPU time printed.
     - every run's CPU time is printed (``make cpu-times``); the wall time and CPU-minutes of the
       latest CI are in D3 and ``signoff/pending`` (``ci_time``)
   * - R11
     - Binary-weighted starving currents gave steps from 17 to 275 ps.
     - high
     - Fixed long-L starving devices and a binary-weighted switched load.
     - dline at five corners: step ratio 1.15 to 1.23; calibrated code in the array 11 (typical), 10 (slow), 15 (fast), 8 (sf), 15 (fs), so the 3 to 12 aim was missed at fast and fs. With the delay line that tracks the matchline swing and two fixed units, CI run of 42891ec: step ratio 1.26 to 1.36, code 15 at most 1.38 ns (fs); code 9, 9, 9, 8, 9 in the array and 8 to 11 in the slice's 40 mismatch runs, no cal_fail
   * - R12
     - Sense-amplifier kickback of eight times its budget.
     - high
     - 4 pF MIM on VREF, kickback cancellation in mlsa, 14 more sense amplifiers on VREF in the
       slice.
     - slice under mismatch at five corners (CI run of 42891ec, extracted rows): VREF kick at
       most 4.59 mV (own limit 10) and full-match matchline kick at most 25.8 mV (own limit 30)
       in all 40 runs
   * - S1
     - A supply rise after calibration (1.08 V to 1.32 V with no reset) uses up the replica
       margin, and no bench calibrates at one end and searches at the other.
     - high
     - A slice run calibrating at one end of supply and temperature and searching at the other.
     - ``make drift`` at tt with 2 mismatch samples: calibrated at 1.08 V, 0 C, VREF 0.84 V (codes 8
       and 7) and searched at 1.32 V, 85 C, VREF 0.76 V with the code forced, and the reverse (code
       15): 0 search errors, matchline difference at least 775 mV (``doc/runs.md``, 2026-12-25, on
       the schematic rows). On the extracted rows with the redrawn cell (commit 576e729,
       2026-12-26), 2 samples a direction: ss 0 search errors at codes 9 to 11, matchline
       difference at least 577 mV; ff 0 search errors at codes 6 to 8, at least 590 mV. Where the
       replica, searched at the hot high end with a code from the cold low end, read its own
       verdict as failed (one sample each at ss and ff), the data rows still decided right with
       1144 and 1251 mV of difference
   * - S2
     - With the search-line device next to the matchline, a full unmasked match after writing
       the complement shares discharged internal nodes onto the matchline.
     - high
     - The data-gated device sits next to the matchline, the search-line device next to VSS;
       array and slice write the complement, then the word, then search it unmasked.
     - array at five corners: the unmasked full matches of entries 0 and 1 straight after their complements read match at every corner; slice likewise in all 40 mismatch runs
   * - S3
     - An asynchronous reset during a user write switches the muxes while the latches close and
       can write a mixed word or a transient address.
     - high
     - Reset forces only the write enable, search enable and selects low at once; data, key,
       mask and mode selects change only at a falling clock edge.
     - ctrl change made; the logic bench that would show it is not built yet
   * - S4
     - At slow process with 1.32 V and VREF 0.76 V the delay range ends near the replica's
       crossing, and saturation hides the lost guard step.
     - high
     - ``cal_fail`` is set when the earliest passing code is 15; range checked at that crossing.
     - ``make crossings`` with the old delay line: at ss, 1.32 V, 85 C, VREF 0.76 V the calibration
       saturated and reported cal_fail, as the case foresaw. The delay line now compares its own
       swing with VREF. ``make crossings`` on the redrawn cell and extracted rows (``doc/runs.md``,
       2026-12-26 15:18, commit 576e729): the five crossings calibrate to codes 7 to 12 with no
       cal_fail and 0 search errors, the S4 case at code 11 with 1292 mV of matchline difference;
       there the delay line's code 15 takes 1.646 ns, over the own 1.4 ns, so the range's top
       stays open (``corner_crossings``)
   * - S5
     - No bench holds the extracted row to the function, delay and 300 MHz limits.
     - high
     - A bench with the extracted row, real periphery and the replica at the same loads.
     - mlrow and mlrep drawn, DRC clean and LVS matched, redrawn with a locally wired sense
       amplifier; ``array``, ``array300``, ``slice``, ``ripple`` and ``dynamic`` now simulate both
       rows extracted, and the bench ``row`` joins ``signoff/mlrow.toml``. CI run of 42891ec: the
       row bench 0 errors over 42 searches at five corners (codes 9, 10, 9, 9, 10), the array 0
       errors at five corners (clock to match at most 2.49 ns, slow), the 300 MHz run 0 errors at
       1.91 ns
   * - C1
     - The harness generator mapped buffer names with ``string map {we WE_L se SE_L}``, so the
       select outputs became ``SE_LL0`` to ``SE_LL16`` and the core's ``SEL0`` to ``SEL16`` floated.
     - high
     - The harness takes the core's pins from its ``.subckt`` line and refuses an undriven port;
       ``tests/harness_pins.tcl`` checks every bench deck.
     - tests: the four macro decks pass and the misnamed-output case fails, as it must; array at five corners with 0 errors
   * - C2
     - ``<`` and ``>`` inside ``let`` are file redirections in ngspice; the slice printed no
       matchline difference and the ripple deck was voided.
     - high
     - ``lt`` and ``gt``.
     - slice prints ``ml_diff_mv`` (828 to 935 mV at typical under mismatch); ripple prints ``cell_flips``
   * - C3
     - ``rshunt`` stopped the slow array, ``reltol=1e-4`` cost seven times the run time, and
       XSPICE forced trtol to 1.
     - medium
     - No rshunt, KLU at reltol 2e-3 (4e-3 stopped the slow array), ``xtrtol=4`` (7 stalled
       the slow array), a supply ramp.
     - array at five corners in 31 to 34 CPU-minutes each (CI run of 42891ec)
   * - C4
     - The sense amplifier's input switch lags a falling matchline, so the replica reads match
       with its line below VREF; the offset bench's slow ramp cannot show it.
     - medium
     - A fast-slope offset case, and the dynamic threshold stated per corner.
     - the bench ``dynamic`` (the matchline falling at a data row's and at the replica's slope at
       the strobe, extracted rows) at five corners, CI run of 42891ec: dynamic threshold -5.9
       (typical), +17.6 (slow), +13.9 (fast), +20.8 (sf), -2.3 mV (fs)
   * - D1
     - Power over its limit on the drawn rows: 1.62 mW at typical against 1 mW, where the
       schematic rows drew 0.876 mW. Each search line carried 57 fF of wire, each matchline
       about 45 fF, STROBE was driven for a 0.47 pF guess, and the delay line's comparator drew
       tail current through the whole high phase.
     - high
     - The cell drawn by placement with compare stacks at 0.40 um; the delay line's comparator
       off while idle and after its trip; STROBE, PRE_B and LAT_B drivers and the search-line
       driver sized for their loads; the bit-line precharge gated per column. The array prints
       power by block group.
     - array at typical in the CI run of 9f281b8 (extracted rows): 1.18 mW against 1.62, by block rows
       0.653, sldrv 0.191, phase 0.159, dline 0.150; still over 1 mW after three recorded attempts
       (``signoff/pending``: power); 0 errors at every corner, clock to match at most 2.53 ns (slow)
   * - D2
     - The layout script carried a channel router; the cell came out 4.28 x 11.93 um with 3.35 fF
       of search-line wire a row, most of it coupling to q and qb.
     - medium
     - camcell and camcell_weak placed by hand with local wiring; SL on Metal4 and SLB on
       Metal5 between a bit line and the storage nodes' Metal2, the matchline on Metal3.
     - ``signoff/mlrow.toml`` in the CI run of 9f281b8: kit DRC 0 and LVS match for mlrow, mlrep and
       mlsa, the row bench 0 errors at five corners, the layout fault caught; camcell 2.67 x
       11.16 um (29.8 um2), search lines 1.37 and 1.33 fF a row, matchline 14.8 fF (extracted)
   * - D3
     - CI took 98 minutes on 8 cores (740 CPU-minutes); one CI ran past its two hours, and the two
       configurations side by side put 13 runs on 8 cores.
     - high
     - VREF through 500 ohm (reset released at 15.3 ns instead of 48.8), calibration trials of
       two cycles (15 cycles in all instead of 19), and the two configurations side by side with
       their cores adding up to the machine's (the rows on one, the macro's benches on the rest).
     - CI run of 9f281b8 on a clean clone: 88 minutes and 661 CPU-minutes on 8 cores (98 and 740
       before); with the decks stopping once the figures are printed, CI run of 42891ec: 77
       minutes and 583 CPU-minutes; over the 60-minute and 450 CPU-minute aims, open
       (``ci_time``)
   * - D4
     - The kit's LVS deck was listed as at fault for counting the taps as devices; that is the
       kit's convention for a labelled tap PCell, and the project compared an edited extraction.
     - low
     - The taps drawn as plain ties (the tap PCell's shapes without its label text), which the
       deck joins to the substrate and wells as the schematics do.
     - ``make lvs-kit`` on the redrawn rows (2026-12-26): mlrow and mlrep match, the deck's
       extraction compared as it comes out
