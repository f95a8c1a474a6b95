# Design failures

Each entry is a failure met while designing, with its cause and the fix taken. Figures are from
schematic runs (`signoff sim`) unless an entry says otherwise.

## End-of-line comments broke the netlists

- Failed: device lines with a trailing `* reason` gave "unknown parameter (*)" and, inside
  signoff, "no .subckt writable".
- Cause: ngspice takes `*` as a comment only at the start of a line.
- Fix: every end-of-line reason is written after `$ `, ngspice's inline comment.

## Replica stack was barely weaker than a data stack

- Failed: doubling the length of the replica's compare devices gave 87 % (typical) to 99 %
  (slow) of a data stack's current, not half; halving the width alone gave 79 %.
- Cause: short-channel behaviour of sg13_lv near 0.13 um, and a narrow-width effect.
- Fix: half width and twice length (0.15/0.26 um), which gives 46 to 57 % over the corners
  with the gate area of a data device.

## Sense amplifier remembered its last decision

- Failed: 18.9 mV of input offset with no mismatch at all.
- Cause: the StrongARM outputs drove the top devices of the NAND latch stacks, so the load on
  each output depended on the state stored in the latch.
- Fix: the StrongARM outputs drive the bottom devices and the feedback goes on top; the
  offset without mismatch is now 0.25 mV.

## Kickback of the sense amplifier was not cancelled by dummies on STROBE

- Failed: half-size dummies on STROBE let ML fall about 100 mV; full-size dummies gave 26 mV of
  net ML fall but a 129 mV upward spike first, and VREF rose 13.6 mV, over its 10 mV budget.
  Dummies fired from the internal nodes fired too late (141 mV down).
- Cause: the dummies release their charge on the strobe edge, before the input devices draw
  theirs; the kick is mostly common mode while ML and VREF carry very different capacitance.
- Fix: PMOS switches isolate the input gates from ML and VREF while STROBE is high, and the tail
  fires from a buffered copy of the strobe. The row bench then gave 1.7 mV of ML kick (15.7 mV
  upward spike) and about 1 mV on VREF at typical.

## Isolated input gates fell with the tail

- Failed: the first isolated-gate version read mismatches as matches (4 errors in the row
  bench); the input gates dropped about 0.5 V when the tail fired.
- Cause: the tail floats at 0.75 to 1.1 V during reset, and its fall pulls the floating gates
  down through the gate-to-source capacitance.
- Fix: a dummy NMOS on each input gate with source and drain on the delayed strobe. Dummies of
  1.0/0.40 um overshot the gates and raised the offset sigma to 24.5 mV, so they are 0.5/0.40 um,
  and the latch pairs grew from 0.8/0.15 to 1.6/0.20 um (11.1 mV over 40 samples at typical).
  The slow corner gave 15.6 mV over 10 samples in the block bench, which is still open.

## Search-line energy is twice its budget

- Failed: one sldrv takes 67 fJ a search at typical against 29 fJ a bit in the power budget.
- Cause: the budget counted only the line load (about 22 fF); the NAND3, the driver's own
  capacitance and the latches double it, about 1.07 pJ for 16 bits (0.21 mW at 200 MHz).
- Fix: none yet; the array bench's power figure shows whether the 1 mW limit still holds.

## Delay-line steps shrank at high codes

- Failed: the first delay line gave steps falling from 34 ps at code 0 to 11 ps at code 15.
- Cause: the starved node was only back to 1.03 V before the next edge (PMOS starving device
  1u/0.5u too weak), and the second stage was starved as well.
- Fix: PMOS starving device 4u/0.3u with a 2u switch, and a plain skewed restoring inverter.

## Delay-line switches traded linearity for code-0 delay

- Failed: shrinking the load switches to 0.3u/0.4u raised the step ratio to 1.36; switching the
  capacitor's bottom plate gave a ratio of 1.10 but a code-0 delay of 0.38 ns.
- Cause: the switch RC cost the low codes part of their charge; the off-state depletion
  capacitance of a bottom-plate switch is about 20 % of its on value.
- Fix: PMOS-only switches (the timed swing stays above |Vtp|). Code 0 is 0.25 ns at typical,
  above the 0.15 ns aimed at; the off switches and the output stages hold it there.

## Delay-line driver sized for a stand-in load

- Failed: with the 17 real sense amplifiers (about 0.45 pF) the strobe rose in 268 ps at
  typical.
- Cause: the 8u output PMOS was sized for a stand-in load of about 0.1 pF.
- Fix: a 32u/14u output driver behind a NAND with 8u stacked NMOS. A tapered chain skewed for
  the rising edge was tried first and doubled the delay from IN falling to STROBE falling.

## Phase generator too slow, then out of order

- Failed: a ten-stage chain with L = 0.4 um gave 0.79 ns from clock to EVAL; after shortening
  it, the rise order failed at typical by 21 ps.
- Cause: the long chain, then a slow PRE_B taper (212 ps to 90 %).
- Fix: a short chain with the gates fed straight from the CLK pin, and larger skewed tapers.
  The strict 10 to 90 % non-overlap of 50 ps at fast now leaves 0.28 ns from clock to EVAL_S at
  typical, over the 0.25 ns from clock to valid search line of the budget.

## The cosimulated benches stalled

- Failed: the slice and array benches advanced a few nanoseconds in ten minutes.
- Cause: three faults of the bench, not of the macro. Unknown values from ctrl's registers before
  the first falling edge went into the dac bridges; the logic's clock was taken from a node that
  the bridges loaded, so it could sit on the threshold while the bridges switched; and ngspice's
  Icarus bridge stalls when some bits of a port wider than eight bits are set (a one-bit test
  with a 73-bit port stalled for bits 12 to 31 and ran for the others).
- Fix: the bench drives unknowns as 0 (the reset test judges unknowns in the logic itself), the
  logic's clock comes from the source ahead of the clock buffer, and every cosimulated port is
  eight bits or less.

## The whole macro did not simulate at the slow and fs corners

- Failed: in the first CI run the array bench's operating point failed at slow (1.08 V, 0 C),
  and at fs (1.32 V, 85 C) the transient stopped at 2.9 ns with "timestep too small".
- Cause: the operating point left all 272 cells and the 17 SR latches at half supply
  (q = qb = 0.56 V at typical), and they all resolved together about 2 ns in. The floating select
  lines of the next entry made it worse at low supply.
- First fix, withdrawn: `reltol=1e-4` with gear, and `rshunt=1e12` below 1.1 V. Measured on 40 ns
  of the array at typical, `reltol=1e-4` cost 766 s against 74 s with KLU at the default reltol,
  and at slow `rshunt` itself stopped the transient at 4 ns.
- Fix: the benches start as a chip does. The supplies and VREF ramp from 0 in 1 ns, so every
  latch takes a defined state during the ramp, and ctrl holds reset for 44 ns, until VREF has
  settled behind its 2 kohm and 4 pF (5 RC). The decks use KLU at the default tolerances.
  (Since b2d63fe VREF comes through 500 ohm, a reference buffer's output, and the hold is 12 ns.)

## Calibration failed in the whole macro: the select lines were driven by nothing

- Failed: in the first CI run the array bench reported a failed calibration at typical, slow,
  fast and sf, and the unmasked full matches of entries 0 and 1 read mismatch.
- Cause: a bench fault, not a circuit one. The harness generator named each buffer's output with
  `string map {we WE_L se SE_L}`, which also turned `sel0` to `sel16` into `SE_LL0` to `SE_LL16`.
  The core's `SEL0` to `SEL16` floated, no word line rose, the replica word was never written
  and every search compared against the cells' power-up state.
- Fix: the harness takes the core's pin list from the generated `.subckt` line and refuses a
  port that no buffer, source or resistor drives. `tests/harness_pins.tcl` checks every bench
  deck the same way, and its cases include the misnamed output.

## Comparisons in the slice and ripple decks were file redirections

- Failed: the slice never printed `ml_diff_mv`, and the ripple deck wrote a file named `half)`
  and was voided.
- Cause: in an ngspice `.control` block, `<` and `>` inside `let` redirect output.
- Fix: `lt` and `gt`. In the same deck, `xc$bit.q` inside `v()` expanded to nothing; the node
  name is now written `xc{$bit}.q`.

## XSPICE devices slowed the whole circuit down

- Failed: the cosimulated decks ran 1.8 times slower than their transistor count suggested.
- Cause: ngspice forces trtol from 7 to 1 for the whole circuit when any XSPICE `A` device is
  present.
- Fix: `set xtrtol=4` in the configuration's ngspice start-up lines. The array ran at every
  corner with it. `xtrtol=7` stopped the slow array with "timestep too small" 1.3 ns after the
  supply ramp and ran the slice only 8 % faster; trapezoidal integration ran the slice 20 %
  faster but moved its matchline kickback figure from 5.9 to 8.8 mV, so gear stays.

## The macro benches did not fit CI

- Failed: with every macro bench in sign-off, a CI run on a clean clone was on course for about
  115 minutes, against 120 allowed. The slice (40 mismatch runs) was 6 CPU-minutes a run and the
  array 41 a corner, and `signoff` starts the 300 MHz run last, after every slice, offset and
  ripple run.
- Cause: the per-run cost of about 5,000 PSP transistors at some 30 time points a nanosecond, and
  reset cycles simulated with the clock running.
- Fix: the bench clock starts three cycles before reset may release (the macro sits in
  precharge until then, as behind a PLL that is still locking), the step limit is 300 ps, the
  node and current tolerances are 10 uV and 0.1 nA, and each run ends 2.5 cycles after its last
  operation. On two mismatch samples of the slice no figure moved by more than 0.3 % and the run
  took 15 % less. The CI time that remains is stated in the README.

## What the whole macro showed that the block benches did not

Read from the waveforms of the typical array run in CI (`doc/calibration.png`, `doc/search.png`).

- The sense amplifier judges a falling matchline well below VREF. At code 9 the replica
  matchline was 38 mV below VREF when STROBE crossed half supply and still read match; at code
  10 it was 72 mV below and read mismatch. The isolation switch lags the falling line, which the
  offset bench's slow ramp cannot show. Calibration absorbs it, since the replica sees the same
  lag, so it costs margin only where rows differ in slope.
- The calibrated code sits at the top of the range at fast and fs (code 15, the earliest passing
  code being 14), so the guard step is the last one there.
- A full-match matchline dips from 1.22 to 1.06 V about 0.4 ns after the clock falls, when
  STROBE falls and the isolated input gates reconnect to the line. This comes after the decision
  and precharge restores the line, but it is kickback that the row bench never showed.
- Supply power is 1.14 mW at fast and 1.10 mW at fs against 0.88 mW at typical; the limit is set
  at typical only.

## Mismatch runs of the slice stall in the supply ramp

- Failed: in the CI run of 2026-12-25, 11 of the slice's 40 mismatch runs stopped with
  "timestep too small" 0.44 to 1.57 ns into the run, while the supply ramped. Other solvers,
  gmin, tolerances, a 100 ps step limit and a 10 ns ramp each moved where the steps fell and
  passed some of the 11, none all.
- Cause: the macro's latches (the cells, and the SR latches of the 17 sense amplifiers) power up
  on their metastable point and leave it near the top of the ramp with regeneration times of 20
  to 60 ps. ngspice took 40 to 150 ps steps there. A Gear step close to a latch's regeneration
  time multiplies its imbalance without bound, and the Newton update drove a junction of a
  sense-amplifier transistor to megavolts, where the kit's JUNCAP code took the square root of a
  negative number. ngspice evaluates OSDI models at the last Newton iterate, so the NaN came back
  on every retry down to 3.75e-22 s ("cause unrecorded"). Without mismatch the latches stay
  exactly balanced and nothing is amplified. It was found by trapping the first invalid
  floating-point operation under gdb; the failing device was a different mlsa transistor in each
  sample.
- Fix: the bench supply keeps its 1 ns ramp but has a pwl corner every 20 ps through the first
  4 ns (benches/harness.tcl). Each corner is a breakpoint, which holds the step to 11 ps at most
  while the latches resolve; the last one resolved by 2.5 ns in all 40 slice samples. All 40
  samples then ran their first 6 ns, the typical figures moved by 0.06 % at most, and a run costs
  about 27 s more.

## The drawn row's wiring is far above the schematic's estimates

- Failed: the first drawing of mlrow set the row pitch with a sense amplifier 19.39 um tall
  against a 12.25 um cell, and its extraction gave ML 26.3 fF against the 10 fF estimate, WL 22
  against 10 fF, and about 90 fF of BL and 70 fF of SL a column against 9 fF.
- Cause: the layout script routes every terminal to a channel track (one Metal3 track a net a
  channel gave the sense amplifier 34 tracks), and in the cell the bit lines' Metal4 columns ran
  beside q, qb and the neighbour's BLB at minimum space.
- Fix, in part: the sense amplifier's nets are cut into pieces joined through Metal4 to a Metal5
  line or a rail (14 tracks, 10.9 um, under the cell), the pairs' Metal5 lines nested as mirror
  images with the input gates in the middle, no line beside the matchline's, and the replica row
  drawn by the same script. The row is 104.21 x 11.83 um; extraction gives ML 27.8 fF, BL 5.2 fF
  and SL 3.3 fF a row, WL 21.6 fF, and 15 to 17 fF on the sense amplifier's on, op, sd and sb.
  A trial that reordered the cell's columns cut BL to 3.2 fF a row and its coupling to q from 2.7
  to 0.3 fF, but raised SLB to 4.4 fF and the q to qb coupling to 4.3 fF, and made the cell
  0.42 um taller; it was not taken. Moving devices and lines within the router moved the sense
  amplifier's nets by 1 to 2 fF only.
- Fix, second: the sense amplifier has a drawing function of its own (layout/mlrow.py,
  draw_mlsa_at): its two device rows face one channel with one short track a net, gates joined
  by poly straps and sources by Metal1 loops at the devices, VREF on a line of its own out of the
  channel, and the amplifier drawn upside down so that the matchline's drop is 1.7 um. In the
  cell the matchline's Metal3 piece sits 0.8 um from the VSS track, with its Metal4 pad between
  q's and SL's columns. Extracted (signoff/mlrow.toml, Magic): on/op 6.4/6.6 fF (from 14.9/14.8),
  sd 7.7 (16.7), MATCH 6.5 (12.2), qb 4.7 (12.9), x1/x2 4.1/4.1 with 0.005 fF between them,
  the matchline 17.5 fF (27.8). Still above the aims: on/op (about 4 fF; the gates' poly climbs
  cross the channel), MATCH (5 fF; it runs beside qb) and the matchline (15 fF: 0.88 fF a cell,
  of which 0.41 is the Metal5 line itself and 0.2 the Metal3 piece and pad that SL's column over
  the drain forces; under 15 fF needs a new cell floorplan).

## The extracted row misses the corners

- Failed: the slice with both rows extracted and the present delay line calibrated to code 15
  with cal_fail at typical, slow, fast and fs, and to 14 at sf; clock to match reached 3.19 ns at
  slow (limit 3 ns). The searches still read right (0 errors, matchline difference at least
  509 mV). Runs: slice without mismatch on 2026-12-25, rows extracted by `signoff` (Magic),
  build/exp6.
- Cause: the matchline carries 1.5 times the capacitance it had in the schematic, and the sense
  amplifier's internal nodes carry 8 to 17 fF of wire, so the replica crosses VREF later than
  code 15 and the decision takes longer.
- Cause, second part, found with the locally wired row (matchline 17.5 fF, build/exp9, typical):
  the replica's matchline crossed VREF 1.09 ns after clk and read mismatch only 60 to 70 mV below
  it. The input switch XMI1 (0.5 um PMOS, gate at 0 V, source at the matchline's 0.75 V) has
  little overdrive there, and with the 2.0 um input pair its gate node g1 carries about 15 fF, so
  g1 lags the matchline by an RC of about 60 ps: at the replica's slope of 0.5 to 0.8 V/ns that
  is 30 to 50 mV, one to two codes.
- Fix: compare stacks of 0.60 um (from 0.30; the replica's weak stacks 0.30 um at 2x L), the
  input switches XMI1/XMI2 at 1.0 um (half switches 0.5 um), and the tracking delay line. Trials
  on copies of the extracted netlist at typical (build/exp9/dbg*): stacks 0.45 um gave code 14,
  with the 1.0 um switch 13, stacks 0.60 um with it 11. With the rows redrawn so and the
  tracking delay line, the slice without mismatch calibrated to codes 9, 12, 11, 11 and 10 at
  typical, slow, fast, sf and fs with no cal_fail, clock to match 1.73, 2.40, 1.69, 1.97 and
  1.78 ns, matchline difference at least 696 mV, ML kick at most 12.5 mV and VREF kick at most
  2.7 mV (build/exp10, both rows extracted; typical and fs before the colload and wire-estimate
  change below). The macro benches now simulate the extracted rows, and the schematic's
  matchline, column and word-line wire estimates are gone; the slice's colload carries the wire
  of its 14 absent rows (BL 74, BLB 77, SL and SLB 47 fF, lumped to VSS).

## A delay line that tracks the matchline swing

- Failed: the calibrated code sits at 15 at fast and fs (the earliest passing code 14) and at 8
  at sf, because the matchline must fall by VDD - VREF (0.24 V at 1.08 V, 0.56 V at 1.32 V)
  while the delay line's inverter trips at a fixed fraction of the supply, so it speeds up with
  the supply just where the matchline needs longer.
- Attempt 1: the starving transistor's gate on VREF instead of VDD. The delay over the range
  moved from 0.75 to 0.81 of its slow value at fast, far from what the matchline needs (1.25
  times longer at fs than at sf).
- Attempt 2: the restoring inverter replaced by a comparator of the starved node against VREF
  (NMOS pair with a PMOS mirror, tail on IN), so that the delay line's swing is the matchline's.
  With the starving device at 1.2 um the calibrated codes were 12, 14, 11 and 14 at typical,
  slow, sf and fs (a spread of 3 codes against 7); at 0.8 um 9, 11 and 8 at typical, slow and sf
  (slice without mismatch, schematic rows, build/exp2 and build/exp3). But 6 of 12 such runs at
  the corners stopped with "timestep too small" in the middle of calibration, each while the
  comparator switched.
- Attempt 3: the same with 8 fF of MOS load on the comparator's two nodes and the starving
  device at 0.5 um, which carried the one stalled deck through. With the extracted rows it
  calibrated to codes 9, 10 and 9 at typical, slow and sf with no cal_fail (build/exp7), so the
  tracking holds on the drawn row. But the loads added 0.25 ns to every code (code 0 at 0.59 ns,
  code 15 at 1.5 to 1.9 ns, over the delay line's own 1.4 ns bound), clock to match reached
  3.27 ns at slow, and the runs at fast and fs stopped in calibration.
- Fix: the comparator form below, which tracks the swing and which ngspice follows.

## The delay line's comparator stopped ngspice

- Failed: the comparator delay line of attempt 2 (the mirror's output db into a skewed inverter)
  stopped the slice at fast 138.35 ns into the run every time; with `set ngdebug` ngspice
  reported a NaN at node vdd.
- Cause: db was a high-gain node of a few fF. In the cycle that stopped, ngspice lengthened its
  step from 16 to 131 ps while db sat at VDD, and the one step that then had to carry db, the
  inverter, the NAND, the 0.47 pF driver and 17 sense amplifiers switching diverged. The device
  that made the NaN was not found (a floating-point trap under gdb caught none). With mismatch
  the same happened with the new form below in 1 of 2 samples at fast and at fs, with steps of
  130 to 160 ps just before the comparator tripped and the latches fired.
- Fix: the mirror turned round (diode on the VREF side), so that its output is the NAND's 9 um
  input x2 itself, with no small high-gain node between the pair and the NAND; x2 is held low
  while IN is low by a minimum inverter of IN and a 0.3 um NMOS (with the tail and mirror off it
  had no defined state); pair and mirror 2 um at 0.13 um, the starving device 0.8 um, unit load
  switches 1.0 um. Slice without mismatch, schematic rows: codes 8, 9, 10, 8 and 10 at typical,
  slow, fast, sf and fs and 11 at slow process 1.32 V 85 C VREF 0.76 V, no cal_fail; the
  delay-line bench gives step ratios 1.23 to 1.31 and code 15 at 1.09 to 1.26 ns. The macro
  benches' step is bounded to 40 ps (from 300 ps), which carried both stopped mismatch samples
  through (codes 9 and 10, no cal_fail); a smaller step is more accurate, and it moved the
  typical slice's clock to match by 1.6 % and cost about 20 % more CPU time.

## The corner crossings

- Failed: `make crossings` (doc/runs.md, 2026-12-25) calibrated to code 15 with cal_fail at
  slow process, 1.32 V, 85 C, VREF 0.76 V, and at fast process, 1.32 V, 85 C with resistors and
  capacitors at their worst case; fast process at 1.08 V and 85 C passed at code 6. The searches
  read right at code 15 in both failing corners. The slice at slow process, 1.32 V, 0 C and at
  slow process, 1.08 V, 0 C with best-case passives stopped with "timestep too small" in the
  middle of calibration (118 and 75 ns), with no mismatch.
- Cause: the delay line's range ends before the replica crosses when the matchline must fall
  0.56 V (design review S4); calibration then reports cal_fail, as it must. The stops are the
  Newton runaway of a fast regenerating node, seen so far at power-up; they show that it is not
  confined to the supply ramp.
- Fix: open, with the calibration range (a delay line that tracks the matchline swing) and a
  guard against the runaway over the strobe window.

## Supply power over its limit with the drawn rows

- Failed: the array at typical on the extracted rows drew 1.57 mW at 200 MHz over the random-key
  searches (limit 1 mW); on the schematic rows with wire estimates it drew 0.876 mW (trial run
  build/exp10/ar_typical, 2026-12-25, before the 40 ps step bound).
- Cause, estimated from the extracted capacitances and not yet measured net by net: each search
  line now carries about 57 fF of wire over 17 rows (9 fF estimated), each matchline about 45 fF
  with the 0.6 um stacks (about 25 fF before), and the 17 sense amplifiers about 40 fF of
  switching inner wire each; together about 0.6 mW at 1.2 V and 200 MHz. The delay line's
  comparator draws 61 uA on average in its own bench (0.07 mW).
- Fix: open (`ottmatchline:spec:power`): the search-line wire in the cell (most of it is
  coupling to q and qb), the sense amplifier's inner wiring, and the stack width against the
  calibrated code.

## The data row is read too far below VREF at fs

- Failed: the dynamic bench on the extracted rows read the data row's one-bit mismatch only at a
  strobe where its matchline stood 214 mV below VREF at fs (limit -150 mV); the replica at 93 mV
  below; at typical 113 and 67 mV (trial runs build/exp11/dyn_fs and dyn_typical, 2026-12-25).
- Cause: the 0.6 um stacks make the data row's matchline fall at 2.7 V/ns at the strobe at fs
  (0.64 V/ns for the replica), and the sense amplifier's input node g1 follows the matchline
  through the 1.0 um input switch into the 2.0 um input pair and about 4 fF of wire, about
  80 ps behind; the voltage lag is slope times delay.
- Cause, refined (2026-12-26): on the extracted row at fs g1 followed the matchline only 43 ps
  behind at VREF + 50 mV; the rest came from the pmos input switch isolating early in STROBE's
  rise, once STROBE is about a threshold above the matchline, so the amplifier sampled before
  the strobe's midpoint (an inference from the runs, not probed). And the drawn amplifier's
  systematic offset (section "The drawn sense amplifier favoured the matchline by 46 mV") read the data row a further 46 mV low at typical.
- Attempts (scratch copies of the CI run's extracted rows with only the amplifier's widths
  edited, build/helperB6/results.md, 2026-12-26): input switches at 1.5 and 2.0 um read -156 and
  -128 mV at fs, and 2.0 um raised the offset sigma to 14.7 mV at sf; a 1.0 um nmos beside each
  input switch on sb (a transmission gate) read -65 mV at fs but kicked a full-match matchline
  by 29.8 mV (limit 30); with nmos half switches of 0.5 um on sd taking that edge back, -92, -52,
  -50, -59 and -66 mV at typical, slow, fast, sf and fs, ML kick 14.5 mV.
- Fix: the last of these drawn (XMN1/XMN2, XMJN1/XMJN2 in spice/mlsa.sp and layout/mlrow.py; the
  row grew from 101.01 to 103.89 um, its matchline by about 2.8 fF), on top of the symmetric
  wiring of that section. Extracted, dynamic bench: -2.8, +16.3, +3.4, +19.0 and -11.4 mV at typical,
  slow, fast, sf and fs (build/exp14, 2026-12-26): the amplifier now samples at the strobe's
  edge. Trial slices with 8 mismatch samples: codes 9 and 10 at slow and at fs (from 12 to 14
  and 11 to 12), no cal_fail, ML kick up to 16.7 mV, VREF kick up to 4.2 mV.
  CI of 8f36341: the same dynamic figures; codes 8 to 11 over the 40 slice runs at the five
  corners, no cal_fail, ML kick at most 17.2 mV, VREF kick 4.6 mV.

## The ripple bench lost its stored bits on the extracted rows

- Failed: in the CI run of 244ca56 the ripple bench gave no value for ripple_search_errors and
  ripple_cell_flips at any corner: ngspice had no vector v(xcore.xr0.xc0.q).
- Cause: the deck reads each cell's stored bit by its schematic name (xr0.xc0.q); the extracted
  rows are flat, and Magic names the same net xc0_q. The dynamic bench's initial condition on
  bit 15 named the same nodes (its figures did not move when mended: the latch powers up in that
  state).
- Fix: both decks use the extracted names (xc0_q, xc15_qb). Rerun by hand on the CI run's own
  decks at typical and fs (build/exp13), and the dynamic bench at typical and fs; not yet in CI.

## CI ran past its two hours

- Failed: the project CI of the last submission (1ec8a20) did not end within its 7200 s; the run of 244ca56 here took
  123 minutes (712 CPU-minutes on 8 cores): the drawn row's five row runs (17 CPU-minutes each)
  ran first with three cores idle, and array300 (39 CPU-minutes), whose row comes late in the
  locked order, started 66 minutes into the macro's runs and ran alone for its last 27 minutes.
- Cause: the offset bench stepped at 10 ps (no step bound was given, so ngspice took the print
  step) through 64 strobes: 15 CPU-seconds a run, 200 runs; the macro decks step at most 40 ps
  at the default relative tolerance.
- Fix: the offset bench steps at most 50 ps (at 100 ps, 3.5 CPU-seconds a run, at typical 8 of
  40 samples moved by one ramp step of 1.9 mV, either way, as 7 did at 30 ps, and the sigma read
  10.60 mV against 10.35; but with the transmission gates one fast sample stopped with
  'timestep too small' in the bench's strobe buffer, and passed at 50, 30 and 10 ps); relative tolerance 2e-3 in the macro decks and a 100 ps step bound in those
  without mismatch (array, array300, ripple, row; the slice keeps 40 ps, where mismatch samples
  stopped at 130 to 160 ps steps). A typical slice: 18 % fewer Newton iterations, ml_diff
  1082.7 mV against 1086.2, kicks within 0.2 mV, the same code and decisions; the array at slow
  and fast: 24 % less CPU, clock to match 2.466 and 1.720 ns against 2.448 and 1.674, power and
  codes the same (build/exp12). The two configurations are signed off side by side.
- Result: CI of 8f36341 took 98 minutes (5897 s) on a clean clone, its simulations 740
  CPU-minutes: side by side, 13 runs shared the 8 cores for the row bench's first 24 minutes,
  and the runs that shared them took 50 to 70 % more CPU time (typical slice samples 1 to 6:
  640 to 708 s; 7 and 8: 422 s), which took back most of the cuts. Still open (`ci_time`).

## The drawn sense amplifier favoured the matchline by 46 mV

- Failed: with mlsa extracted alone (its own GDS, the cell that both rows place) the offset bench
  read -46.2 mV without mismatch at typical (schematic: -1.4 mV), and at sf 8 of 40 samples had
  no figure (offset below the ramp's -60 mV) (build/exp12/off0_ext, off_ext_sf, 2026-12-26).
  The rows carry the same drawing, so their reads had it too; it is common to the data rows and
  the replica, so calibration took it up, but the dynamic bench's figures include it.
- Cause: removing the extracted coupling capacitors net by net (build/exp12/dbg_off/sens.py)
  brought the offset to +4.1 mV only without sd's: the delayed strobe sd, which rises 1.2 V as
  the latch starts, couples 1.115 fF to op and 0.115 fF to on, so op starts about 100 mV above on.
- Fix: mlsa's wiring in a fixed track order (layout/mlrow.py, draw_mlsa_at): on and op swap
  tracks on the pair's axis, so each track's two halves are equally long and the nets beside
  them see as much of on as of op; the tracks that cross the axis span it symmetrically, and
  VREF has a Metal1 piece mirroring ML's. Extracted: sd to on/op 0.582/0.537 fF, to g1/g2
  0.133/0.137 fF. Offset without mismatch +2.35 mV at typical (the bench's step is 1.86 mV).
  Offset sigma over 40 samples on the extracted mlsa 6.0/6.4/5.7/6.6/5.5 mV at
  typical/slow/fast/sf/fs (schematic, CI 244ca56: 10.3 to 13.3: the drawn latch nodes carry
  about 6.7 fF of wire, so the pair integrates longer before the latch takes over). The
  dynamic bench, which read the static offset too, gave -46/-6/-91/-8/-137 mV (from
  -113/-59/-157/-67/-214; build/exp13, 2026-12-26). VDD shields beside on and op balanced sd as
  well but added 2.1 fF to each. Still unequal: the SR latch's MATCH-on and qb-op couplings,
  0.2 to 0.3 fF above MATCH-op and qb-on; on/op grew to 6.63/6.84 fF and x1/x2 to 4.19/3.96.

## Power: where the 1.58 mW goes

- Failed: 1.58 mW at typical against 1 mW (above, "The drawn rows' wiring raised the power").
- Measured (build/helperC6/REPORT.md: the CI run's typical array deck with each block class fed
  through its own 0 V ammeter, a scratch diagnostic; the parts add up to the total within
  0.0001 mW): search-line drivers and lines 0.439 mW (each line 75 fF: 57 fF of row wire, 16 of
  compare gates; one of SL/SLB rises and falls in every column on every search), matchline
  precharge and keepers 0.296 (17 matchlines of 37 fF discharge fully on random keys), the
  delay line 0.228 (of it about 0.10 static: its comparator's mirror conducts while IN is low
  and its tail stays on after the trip), the sense amplifiers' strobe buffers sb/sd 0.217,
  phase 0.210 (PRE_B also drives the 16 bit-line precharge gates, idle during searches), the
  amplifiers' resets and latches 0.163, the rest 0.025.
- Attempt 1 (scratch, typical only, not landed): the comparator's mirror switched off while IN
  is low and its tail gated by IN and not OUT, and the bit-line precharge driven from EVAL_W:
  1.489 mW, 0 errors, code 10, clock to match 1.838 ns.
- Estimated further: search-line wire in the cell (-0.08 mW for 30 % less), the strobe buffer's
  layout and sizes (-0.05), driver tapers (-0.03); under 1 mW needs search lines that switch
  only on changed key bits (about -0.19) and perhaps a lower matchline swing (about -0.1).
- Fix: open (`ottmatchline:spec:power`).

## The extraction counts a same-net device's diffusion twice

- Seen: in the extracted mlsa the half switch XMJ1, whose source and drain are both ML, carries
  2.50 um2 and 28.1 um of source diffusion, beside its own 0.17 um2 drain, while the other
  devices on ML keep their own areas (0.88 um2 of p and 0.44 um2 of n diffusion in all); XMJ2 on
  VREF likewise (2.25 um2), and the gate dummies XMD1/XMD2 (source and drain on sd) 5.5 um2 on
  sd. Which device takes the lump changes with the drawing's order.
- Cause: signoff's Magic extraction, not the drawing; it errs high, by about 4 fF a matchline
  and 5.6 fF on sd, about 0.035 mW of the power in all (helper estimate from a standalone run).
- Fix: none in the design; the figures are taken as extracted. Listed as `tool:` in
  `signoff/pending` (kit_ext_same_net_diffusion).

## The delay line's code 15 at slow process, 1.32 V, 85 C

- Failed: `make crossings` (doc/runs.md, 2026-12-26 06:07, commit 22122d6) gave code 15 at
  1.496 ns at ss, 1.32 V, 85 C, VREF 0.76 V, against the own row dline_code15's 1.4 ns; the
  slice there calibrated to code 10 with no cal_fail and read every search right, and the other
  four crossings passed (codes 7 to 11).
- Cause: the delay line compares its own swing with VREF, so that it tracks the matchline; at
  1.32 V with VREF 0.76 V that swing is 0.56 V, and slow hot transistors stretch each step.
- Fix: open (`corner_crossings`): a shorter step at the high supply, or the range's top checked
  against the high phase at that crossing.
- Rerun on the redrawn cell with the delay line's two fixed units (`make crossings`, doc/runs.md,
  2026-12-26 15:18, commit 576e729): the five crossings calibrate to codes 7 to 12 with no
  cal_fail, 0 search errors and at least 601 mV of matchline difference, but at ss, 1.32 V, 85 C
  code 15 takes 1.646 ns, so OUT is not high by the delay-line bench's window and the bench
  gives no step ratio. The fixed units cost 150 ps there; the calibration used code 11
  (1.353 ns). Still open.

## The kit's LVS deck read the taps as devices

- Failed: `make lvs-kit` reported no match on either row; the project made the deck's extracted
  ptap1 and ntap1 devices wires with a script before comparing, and listed the deck as at fault.
- Cause: the kit's convention, not a fault of its deck. A tap PCell carries a 'sub!' or 'well'
  text on the TEXT layer, and the deck extracts such a labelled tap as a device between the
  supply and the substrate or well net (three devices in mlrow: the cells' well, mlsa's well and
  the substrate), while the schematics tie the bulks straight to VDD and VSS.
- Fix: the rows draw their taps as plain ties, the tap PCell's shapes without that text
  (`tie` in layout/mlrow.py), which the deck joins to the substrate and well as the schematics
  do. `make lvs-kit` now compares the deck's extraction as it comes out: mlrow and mlrep match
  (2026-12-26, before the cell was redrawn); signoff's DRC, LVS and extraction of mlrow, mlrep
  and mlsa pass as before, and the own rule measure finds 0 violations.

## The redrawn cell: a row pitch above the aim, the weak compare row, search lines side by side

- Failed: the cell could not be 10.84 um tall (the brief's 2.7 x 10.84 um): 10.84 um is mlsa's
  drawn extent, but mlsa is drawn in an 11.16 um frame (draw_mlsa: 0.2 um margins), and stacked
  at 10.84 its substrate tie would lie 0.03 um from the next row's NWell (NW.f: 0.24). Cause:
  the frame keeps stacked rows legal. Fix: the row pitch is mlsa's frame, 11.16 um; camcell
  2.67 x 11.16 um (29.8 um2), under the 30 um2 aim, with the cell's upper half empty but for
  the columns (its width is the nmos latch row's, 2.46 um of active, plus 0.21 between cells).
- Failed: camcell_weak's compare devices (w=0.20u l=0.26u) in camcell's one compare row need
  2.58 um of active (dogbones at three contacts), 0.12 um more than the row allows. Fix: its two
  stacks in two rows (VSS SL n1 qb ML at camcell's height, VSS SLB n2 q ML above), q's poly
  passing the first row's east end; outline, columns, rails and the matchline's line as
  camcell's (the script asserts it). The replica's weak cells now carry two matchline drains
  each where camcell has one.
- Failed: with SL and SLB both on Metal4 the extracted wire was 1.72 fF a row (aim 1.5): 0.45
  fF to the cell's own SLB and 0.69 to the next cell's, 1.1 to 1.6 um away with nothing between.
  Spaced evenly, 1.65; both on Metal5 (matchline on Metal4), 1.71. Fix: SL on Metal4, SLB on
  Metal5 and the matchline on Metal3: 1.37 and 1.33 fF (signoff/mlrow.toml --only pex, inner
  column), the nearest same-layer search line now 2.67 um away.
- Failed: the first drawing's kit DRC: Metal1 pads of 0.061 um2 (M1.d 0.09), Via1 without a
  0.05 um endcap at the ends of the cross-coupling lines (V1.c1), 0.10 um across the 0.03 um
  step of q's poly outside its pad (Gat.a), and the weak cell's SLB gate pad 0.16 um from q's
  gate (Gat.b). Fix: pads 0.30 x 0.31 um, lines run 0.05 um past their vias, the poly steps
  inside the cross-coupling pads, the SLB contact 0.15 um higher; DRC 0, LVS match.

## Power by block, measured in the array bench

- Measured: the array deck now feeds each block group of the assembly (rows with their cells,
  matchline precharge and sense amplifiers; sldrv; wrdrv; wldrv; dline; phase) and the pin
  buffers from ctrl through a 0 V source of its own and prints each group's power over the same
  window as `power_mw`. Starting point (commit 0bcbab7 with the supply pins only, run build/v0,
  `signoff sim ... array --corner typical`, extracted rows, 2026-12-26): 1.623 mW = rows 0.724,
  sldrv 0.438, dline 0.227, phase 0.211, pin buffers 0.013, wldrv 0.006, wrdrv 0.005 (sum equal
  to the total within 3e-7 mW); 0 errors, code 10, clock to match 1.898 ns. The window holds 8
  random-key searches in which every matchline falls fully before the strobe.

## The delay line's comparator drew current while idle through its own pair

- Failed: with the tail gated by IN and by nd (off once tripped) and the mirror diode pulled up
  while IN is low, the delay-line bench still drew 50 uA while IN was low (typical).
- Cause: while IN is low x1 is high and x2 is held low by XMRD, so the x1 device of the pair
  conducts backwards from ct into x2: VDD, mirror diode, VREF device, ct, x1 device, x2, XMRD.
  This is the "mirror conducts while IN is low" of the diagnostic above (72 uW idle in the bench
  before any change).
- Fix: XMCG, an nmos gated by IN between x2 and the pair; a keeper pmos on x2 gated by nd holds
  the trip once the tail is off. Idle 0.6 uW at typical (dline bench).

## The idle comparator woke up too late for code 0

- Failed: with the comparator off while idle the step ratio rose to 1.96 (mirror diode pulled to
  VDD while idle) and 1.52 (without that pull-up), typical, dline bench; the 0-to-1 step fell to
  38-41 ps against 49 ps before.
- Cause: the pair and mirror start from no bias; at code 0 x1 crosses VREF about 240 ps after IN
  rises, while the mirror's gate da is still settling, so code 0 alone is delayed.
- Fix: the tail 4 um at 0.13 um (was 2 um at 0.30): step ratio 1.32 (typical), 1.37 (slow),
  1.32 (fast), 1.38 (sf), 1.25 (fs); code 15 at 1.12, 1.20, 1.16, 1.05, 1.25 ns (dline bench,
  schematic delay line on the extracted mlsa). 2 um at 0.30 with a wide trip switch gave 1.46,
  4 um at 0.30 gave 1.35 with the old driver and 1.42 with the new one, 6 um at 0.13 gave 1.33,
  mirror 4 um gave 1.45 (typical, scratch runs).

## The strobe driver sized for real loads fell too slowly at slow

- Failed: the delay line's driver cut from 32/14 um to 16/7 um for the measured STROBE load
  left OUT at 0.12 V 0.6 ns after IN fell at slow (the bench's check of OUT low in the low
  phase); the fall delay was 270 ps.
- Cause: the nmos and the NAND's IN pmos (halved to 3 um) together; the load is 0.22 pF, not
  0.47: 17 rows of 11.8 fF each (one extracted mlrow with a 100 ps ramp on STROBE: the strobe
  buffer's 1.5 um and the transmission gates' 2 um of gate, 6.2 fF of wire) plus the bench's
  20 fF.
- Fix: nmos 10 um, NAND pmos 4 um; OUT fall delay 217 ps at slow, 139 ps at typical.

## Phase drivers sized for the measured loads rose too late at fast

- Failed: PRE_B and LAT_B drivers and their predrivers halved for the measured loads put PRE_B's
  90 % only 37 ps before EVAL's 10 % at fast (limit 50 ps; phase block bench with the measured
  loads; the old sizes gave 65 ps there).
- Cause: the predrivers' fixed wire and drain load does not scale with them.
- Fix: predrivers kept; PRE_B 14/7 um for 79 fF (17 rows at 4.6 fF, extracted), LAT_B 12/6 um for
  80 fF (16 sldrv at 2.0, 16 wrdrv and 17 wldrv at 1.4 fF each): 60 ps at fast. EVAL_S (113 fF)
  and EVAL_W (100 fF) keep their sizes. The loads were measured with one of each block on a
  100 ps ramp at typical; the old block bench's loads were guesses (200 fF on PRE_B and LAT_B).

## Bit-line precharge on PRE_B in every search

- Failed: PRE_B, toggling every cycle, also drove the 16 write drivers' bit-line precharge and
  equaliser gates (3.3 fF a column, measured), idle in searches: about 15 uW from phase.
- Fix: the precharge gate is wp = NAND(gbn, gln) inside wrdrv, high only while EVAL_W writes
  either value, and falling with the pull-down gates, two gates after EVAL_W as WL does. Writes
  read right in the array at typical and slow (below); not run at fast, sf, fs. The same
  periphery with the precharge left on PRE_B (and PRE_B at 20/10 um) drew 1.529 mW at typical,
  phase 0.197 (run build/v1t), against 1.508 and 0.175 with wp.

## Periphery resized: result (array, extracted rows, 2026-12-26)

- Typical (run build/v2t): 0 errors, 0 search errors, code 10, clock to match 1.869 ns,
  1.508 mW = rows 0.725, sldrv 0.438, phase 0.175, dline 0.146, pin buffers 0.013, wldrv 0.006,
  wrdrv 0.005 (from 1.623 at the starting point, run build/v0). Slow (run build/v2s): 0 errors,
  code 10, 2.471 ns, 1.188 mW (rows 0.571, sldrv 0.353, phase 0.135, dline 0.109).
- STROBE rises in 127 ps (10-90 %) at typical and 185 ps at slow in the array (101 ps with the
  32 um driver). The slice at typical with 2 mismatch samples (run build/v2t, extracted rows):
  0 errors, codes 10 and 11, matchline difference at least 943 mV, VREF kick at most 4.2 mV,
  matchline kick at most 12.1 mV, search-line skew at most 8.4 ps; at slow (run build/v2s):
  0 errors, codes 11 and 12, at least 620 mV, 4.2 mV, 17.0 mV and 9.1 ps.
- Still over budget: phase 0.175 mW (budget 0.10), delay line with STROBE 0.146 (0.10). Of the
  delay line about 0.06 mW is STROBE's 0.22 pF itself and about 0.02 the switched load at
  code 10 (C V2 f estimates).
- Fix: open (`ottmatchline:spec:power`).

## The sense amplifier's energy per strobe

- Failed: the 17 sense amplifiers, strobed on every search, take about 0.38 mW of the typical
  supply against a plan budget of 0.12 mW for amplifiers, strobe buffers and output latches
  (about 35 fJ a strobe each).
- Measured (build/h_sa/energy.sp, a scratch deck: mlsa on its own supply, STROBE at 200 MHz
  through sg13g2_buf_4 on another, PRE_B held off, ML fed through a kit resistor and 30 fF,
  VREF as the offset bench, MATCH loaded by buf_1 and 10 fF; typical, 8 strobes): drawn mlsa
  125.0 fJ a strobe with ML falling each cycle (131.5 with ML held high), schematic 76.1 (83.0);
  the STROBE pin's buffer 65.9 fJ drawn (49.6 schematic). The drawn cell's extra 49 fJ is
  wiring and diffusion: sd 10.4 fF, sb 8.3, on/op 6.6/6.8, x1/x2 4.2/4.0, tail 3.5 fF of
  extracted capacitance, and the 6 um2 diffusion lump on sd (kit_ext_same_net_diffusion).
- Attempt 1 (schematic, typical, one change at a time, ML falling): XMB2 0.6/1.2 um -7.9 fJ;
  latch pairs XM3..XM6 1.0 um -5.9; tail 1.0 um -4.1; resets 0.15 um -2.2; XMB1 0.3/0.6 -1.1
  (and -3.7 in the pin's buffer) but 22 ps slower to op; gate dummies 0.3 um -2.3 but 67 ps
  slower (their channel lifts g1/g2 as sd rises); the NAND latch's inputs 0.6 um -1.7.
  Latch pairs at 0.8 um with XMB2 0.4/0.8: 55.6 fJ, but offset sigma 11.0 mV at sf on the
  schematic against 9.8 at 1.0 um.
- Attempt 2 (drawn): XMB2 0.6/1.2 um, resets 0.15 um, latch pairs 1.0 um (tail kept: XMTa/XMTb
  share their diffusion with the NAND latch's pull-down stacks, which would have to narrow with
  it): 113.5 fJ with ML falling (119.3 held high), schematic 60.2 (66.9). Offset sigma (40
  samples, `signoff sim signoff/ottmatchline.toml offset`): 9.41 mV (typical), 11.09 (slow),
  7.81 (fast), 11.45 (sf), 7.41 (fs), against 8.2, 9.6, 6.5, 9.7, 6.4 before; `dynamic`: +3.7,
  +24.5, +18.0, +26.3, +1.4 mV. Failed: the slice at slow (2 samples, build/h_sa/slice1_slow)
  read ml_kick 26.3 to 26.7 mV against 21.4 to 21.8 with the old mlsa (build/h_sa/base, same
  seeds). Cause: the slower sd edge; XMJN1 on sd no longer takes XMN1's sb edge back off ML in
  step. A kick proxy (ML behind 26 kohm and 30 fF, strobe window minimum; slow, drawn) read
  11.4 mV at XMB2 0.6/1.2, 9.6 at 0.9/1.8, 8.4 at 1.2/2.4 and 8.1 for the old cell. Fix: XMB2
  back to 1.2/2.4 um.
- Landed (attempt 3): resets 0.15 um and latch pairs 1.0 um only. Drawn energy with the kick
  proxy deck (build/h_sa/energy_k.sp, typical): 118.5 fJ with ML falling (124.7 held high)
  against 124.5 (131.0) for the old cell, 5 % less, about 0.02 mW over 17 amplifiers; strobe to
  op 385 ps against 400. Slice at slow, 2 samples (build/h_sa/slice2_slow against
  build/h_sa/base's slice0_slow, same seeds): 0 search errors, ml_kick 22.09 and 21.82 mV
  (21.38, 21.80 before), vref_kick 4.31, 4.29 (4.22, 4.24), t_search 2.409 and 2.428 ns (2.476
  at code 11, 2.429 at code 10 before; both codes now 10).
  Slice at fs, 2 samples (build/h_sa/slice2_fs): 0 search errors, ml_kick 24.36 and 24.10 mV,
  vref_kick 3.83, 3.81 mV, t_search 1.869 and 1.932 ns (codes 10, 11).
- Failed: the old cell at fs, same seeds (build/h_sa/base, slice0_fs sample 1): ml_kick 22.39 mV,
  t_search 1.947 ns at code 11; attempt 3 raised the fs ML kick by about 2 mV. Fix: sizes
  reverted to the old cell's; which of the resets or the latch pairs raised it is not yet known
  (next: the kick proxy at fs with each alone, then the slice at fs).
- Open: the budget needs about 3 times less; sizes alone cannot reach it, since the wiring of
  sb, sd, on/op and x1/x2 alone is about 53 fJ a strobe. It needs a shorter strobe buffer
  drawing (sb and sd run the cell's length) and fewer sd loads (the dummies' lump, the tail).

## Power after the redrawn cell and the resized periphery

- Failed: `power` is still over its limit (1 mW at typical) after three attempts, each measured
  with the array bench at typical on the extracted rows.
- Attempt 1 (an earlier session, scratch, not landed): the delay line's comparator off while
  idle and the bit-line precharge on EVAL_W, 1.489 mW.
- Attempt 2: the cell drawn by placement with compare stacks at 0.40 um (search lines 1.37 and
  1.33 fF a row, matchline 14.8 fF), the periphery as before (run build/m_array_tt, 2026-12-26):
  1.345 mW, 0 errors, code 10, clock to match 1.892 ns.
- Attempt 3: with it the periphery sized for its loads (the sections above), the search-line
  driver halved for the drawn load (78.5 against 92.8 fJ a search and column at typical in the
  periphery block bench, rise 360 ps at slow) and the sense amplifier's strobe driver, resets and
  latch pairs cut (run build/i_array_tt): 1.136 mW = rows 0.613, sldrv 0.190, phase 0.159, dline
  0.150, pin buffers 0.013, wldrv 0.006, wrdrv 0.006; 0 errors, code 11, 1.973 ns; at slow
  (build/i_array_ss) 0.897 mW, 2.525 ns. The amplifier's cuts raised the full-match matchline
  kick (27.0 mV at fast against 30, slice with 2 samples) and went back, about 0.04 mW more:
  1.177 mW in the CI run of 9f281b8 (rows 0.653, sldrv 0.191, phase 0.159, dline 0.150,
  pin buffers 0.013, wldrv 0.006, wrdrv 0.006), 5.9 pJ a search, 23 fJ a bit.
- Cause of what is left: the 17 sense amplifiers, strobed on every search, take about 125 fJ a
  strobe drawn (0.43 mW with their matchline share), against a plan budget of 0.12 mW; about
  53 fJ of it is the drawn wiring of sb, sd, on/op and x1/x2, so sizes alone cannot reach it.
  The matchlines (about 46 fF each with their devices, all discharged on random keys) take about
  0.2 mW and the search lines about 0.19 mW.
- Fix: open (`ottmatchline:spec:power`): a shorter strobe-buffer drawing in mlsa with fewer loads
  on sd, and then search lines that switch only on changed key bits.

## The narrower compare stacks moved the calibrated code up

- Failed: in the CI run of 9f281b8 the slice calibrated to codes 12 to 15 at slow under mismatch
  (one of 8 samples at 15, from an earliest passing code of 14, so without cal_fail) and 11 to 13
  at typical, against the aimed 3 to 12; the CI run of 8f36341 gave 9 to 11 at slow. Every search
  read right at every corner.
- Cause: the compare stacks went from 0.60 to 0.40 um for power, and the replica's weak stacks
  with them (0.20 um at twice the length, two matchline drains a weak cell in the new drawing),
  while the matchline's capacitance fell by less (the sense amplifier's input side and the
  stacks' own diffusion stay), so the replica crosses VREF later; the delay line's steps are
  unchanged.
- Fix: a fixed load of two delay units on the delay line's starved node, built and switched as
  the code's units are, so that code 0 starts two steps later and the fixed part scales with the
  steps over the corners (spice/dline.sp, XMPTB/XMCBS). Delay-line bench (schematic, 2026-12-26,
  build/x_d2): step ratio 1.27, 1.36, 1.26, 1.36, 1.27 and code 15 at 1.228, 1.306, 1.285,
  1.146, 1.382 ns at typical, slow, fast, sf, fs (limits 1.5 and 1.4). Slice with 2 mismatch
  samples on the extracted rows: codes 9 and 10 at slow (ml_diff 567 and 622 mV, clock to match
  2.52 and 2.57 ns, ML kick 22.7 mV), 9 and 9 at fs (ml_diff 1247 mV, ML kick 22.9 and 24.9 mV),
  0 search errors, no cal_fail. Tried and dropped, delay-line bench only: three units put code
  15 at 1.445 ns at fs; eight units with the units cut to 0.75 of their capacitance put it at
  1.487 ns at fs and the step ratio at 1.47 at sf, since the fixed part grew faster than its
  share. At fs the range ends 18 ps inside its 1.4 ns, so the fixed part can't grow further
  without a change elsewhere (the replica's weakness or the steps' spread over corners).
- Result: CI of 42891ec, 8 mismatch samples a corner: calibrated codes 8 to 10 (typical), 9 to
  11 (slow), 8 to 9 (fast), 8 to 9 (sf), 9 to 10 (fs), no cal_fail in the 40 runs; matchline
  difference at least 533 mV (sf), clock to match in the array at most 2.49 ns (slow). The
  crossings calibrate to 7 to 12. `calibration_range` left the pending list.

## CI time after the two-cycle calibration

- Failed: CI of 9f281b8 took 88 minutes and 661 CPU-minutes on 8 cores, against the project's 60
  minutes and 450 CPU-minutes; the slice alone took 296 (40 runs).
- Cause, measured on a typical slice run with `rusage all` (build/exp/s100_tt, 2026-12-26): 377
  of its 420 s of analysis are device evaluation (matrix load), about 21 ms an iteration for
  about 3,050 transistors: 3 rows of 213 (the extraction splits fingers), 14 stand-in sense
  amplifiers of 53 (33 in the schematic: fingers and the pair's dummies), 16 sldrv of 36, 16
  wrdrv of 33, 16 colload, phase, dline, wldrv and about 75 kit buffers. Factor and solve take
  6 %. The first 4.5 ns (the supply ramp with a pwl corner every 20 ps through 4 ns) take
  2,151 iterations, about a ninth of the run's, and 91 s (build/exp/sst, under load); the
  40 ps step bound sets little of the step: at 100 ps the run took 11 % fewer iterations
  (17,753 against 19,869).
- Attempt 1: the decks stop once the logic has printed its figures (the bench logic raises fin
  three cycles after the last operation; `stop when v(fin) > 0.5`), so the calibration's
  allowance of four redone trials is no longer simulated when it is not used. Typical slice,
  2 samples, same seeds (build/exp/c40 against cfin): 18,315 and 17,841 iterations against
  20,058 and 20,057 (9 and 11 % fewer), every figure equal to the last printed digit.
- Attempt 2, not taken: the slice at the array's 100 ps step bound saved 11 % of its iterations,
  but both samples calibrated one code higher and one redid a trial (build/exp/s100_tt against
  s40_tt); a decision at the calibration's boundary moves with any numerical change (adding the
  fin buffer moved a sample's trial too), and the 40 runs would carry the risk of the Newton
  runaway that set the bound, for about 4 minutes of wall time.
- Result: CI of 42891ec on a clean clone (empty HOME) took 77 minutes (4620 s) and 583
  CPU-minutes (array 162, array300 30, slice 242, row 70, ripple 45, offset 22, dline and its
  fault 12, dynamic 1), against 88 and 661 for 9f281b8; part of the difference is the machine's
  load, which moved a typical slice run between 330 and 790 s today.
- Trial, not landed (worktree x_st, 2026-12-26): the held step ended at 2.5 ns instead of 4 ns
  (the last latch had left its power-up state by 2.5 ns in the 40 slice runs of an earlier CI):
  1,564 iterations for the first 4.5 ns against 2,151, about 3 % of a slice run; 16 mismatch
  runs at slow and fs ran through with the CI's codes and matchline differences (at least 559.3
  and 1216.8 mV, as in CI).
- Open (`ci_time`): 583 CPU-minutes must come down by a quarter. The ramp's held step is worth
  at most a tenth of a slice run (a defined power-up state of the latches would remove it); the
  rest is device evaluation, so the count of evaluated devices and the simulated cycles are
  what remain.

## CI time: one instance for the stand-in sense amplifiers; a looser tolerance that stopped the array

- Failed: CI of 42891ec took 77 minutes and 583 CPU-minutes (see above); the drawn rows' five row
  runs alone took 70 minutes on their one core, so neither half of `make test` fit in an hour.
- Measured on the typical slice, mismatch sample 1, same seed, `rusage all`, pairs of runs side
  by side under the same load (2026-12-26, scratch folders): relative tolerance 1e-3, 2e-3 (as
  landed) and 4e-3 took 22,548, 18,315 and 15,993 Newton iterations and gave ml_kick 16.6, 19.5
  and 18.0 mV, vref_kick 4.05, 3.81 and 3.90 mV, ml_diff 911.2, 911.0 and 912.5 mV, clock to
  match 1.934, 1.960 and 1.934 ns, code 9 in each: the kick figures scatter with the tolerance by
  more than they follow it. `xtrtol` 7 instead of 4 took 16,889 iterations (8 % fewer); not taken,
  as 7 once stopped the slow array with 'timestep too small'.
- Attempt 1 (landed): the slice's 14 stand-in sense amplifiers (the rows that the slice leaves out,
  on STROBE, PRE_B and VREF) are one instance of the extracted mlsa with m=14, on one matchline
  node with the 14 stand-in capacitors (spice/core.tcl). ngspice multiplies the transistors, plain
  capacitors and kit resistors of an instance (checked at m=4 on a kit nmos: four times the drain
  current and the gate charging current; on rppd four times the current); the kit's cap_cmim takes
  no m (an instance with m=4 drew the current of one), so those capacitors stay 14 instances. About
  690 of the slice's 3,050 transistors go: device evaluation took 15.5 against 19.5 ms and 18.4
  against 22.4 ms a Newton iteration in two pairs of runs side by side. The 14 mismatch draws
  become one, which widens the spread of their summed kick over samples. Against CI of 42891ec,
  same samples: codes equal in all 8 runs tried (slow 1 and 2, fast 1, 3 and 8, fs 1, 2 and 7),
  ml_diff within 1.3 mV, vref_kick 0.03 to 0.55 mV higher (at most 5.06 mV, limit 10), ml_kick
  -0.5 to +2.5 mV (at most 26.5 mV at fast sample 8, limit 30), no search error; row at slow 0
  errors at code 10 and ripple at fs 0 errors and 0 flips at code 9, as in CI. The row bench at
  typical (8 runs sharing the machine, as in CI) took 733 s of analysis against 815 s in CI of
  42891ec, 0 errors at code 9: a tenth less, as its extracted rows and periphery dominate.
- Attempt 1b (landed): the delay-line bench's 17 sense amplifiers as one instance with m=17 (their
  matchline one node on one kit resistor with m=17, their MATCH into one kit buffer with m=17):
  12.8 and 12.9 s of analysis at typical and fs against 68.4 and 68.2 s in CI; code 15 at
  1.2283 and 1.3825 ns (1.2284 and 1.3824 in CI), step ratio 1.278 and 1.255 (1.272 and 1.267).
- Attempt 2, not landed: attempt 1 with relative tolerance 4e-3 in the array, slice, row and
  ripple decks and the supply ramp's held step ending at 2.5 ns. The typical slice took 12,837
  iterations against 18,312 (as landed before), but the array at slow stopped with 'timestep too
  small' at 241 ns, in the search pattern, and the typical array calibrated to code 10 where CI
  gave 9: the looser tolerance stopped one of the two whole-macro runs tried.
- Attempt 3, not landed again: the slice at the array's 100 ps step bound (with attempts 1 and 2):
  typical sample 2 calibrated to code 9 where 40 ps gives 8, as CI did, and slow and fs sample 2
  to 10 where CI's 40 ps gave 9. The bound moves the replica's decision at the calibration's
  boundary, always upward, so the bench that judges calibration under mismatch keeps 40 ps.

## A deck stopped at the start on its early-stop condition

- Failed: slow mismatch sample 81 of `make slice-mc` (d69e265, 2026-12-26) printed no figure; its
  run ended 9 s into the analysis with "condition met: stop when v(fin) > 0.5".
- Cause: fin reaches the deck through a kit buffer (sg13g2_buf_1) on the bench supply. In the
  supply ramp at the slow, cold corner its first stage lags, so the output stage's pmos is on and
  fin follows the supply past 0.5 V before the logic has run.
- Fix: every cosimulated deck (array.inc, slice, row, ripple) stops only when time > 14 ns, the
  reset edge, and fin is high (`stop when time > 14n when v(fin) > 0.5`, commit fbcd8dd). Sample
  81 rerun alone with it: code 11, no search error, ml_diff 626.2 mV; CI of fbcd8dd ran through.
