# ottmatchline

ottmatchline is a 16-entry by 16-bit binary CAM macro for the MAC and flow lookup table of a
network switch chip, on IHP SG13G2 with sg13_lv devices. It answers one search per 200 MHz cycle
with per-bit masking. Each cell is a 6T latch with a four-transistor XOR compare on a NOR-type
matchline, and each matchline has a precharge, a keeper and a StrongARM sense amplifier against an
external reference VREF. The sense strobe comes from a current-starved delay line whose 4-bit code
is calibrated at reset on a deliberately weak replica row, so the strobe tracks process, supply
and temperature. The macro runs from 1.08 to 1.32 V and 0 to 85 C.

## Block diagram

```
 clk rst_n we waddr wdata se key mask cal_force cal_code_in                         VREF
   |    |   |    |     |   |   |   |       |          |                              |
 +-v----v---v----v-----v---v---v---v-------v----------v--------+              4 pF MIM decap
 | ctrl (rtl/ctrl.sv): reset synchroniser, calibration FSM,    |
 | decode and muxes; periphery outputs launched on clk falling |--> cal_done cal_code cal_fail
 +---+-----------+-------------+-----------------+------------+
     | sel[16:0] | d[15:0]     | k[15:0] m[15:0] | code[3:0]     se_l we_l
 +---v----+ +----v-------+ +---v--------+   +----v----+    +-------v------+
 | wldrv  | | wrdrv x16  | | sldrv x16  |   | dline   |<---| phase        |<-- clk
 |  x17   | | BL/BLB pre | | SL, SLB    |   | 4-bit   |    | PRE_B LAT_B  |
 +---+----+ +----+-------+ +---+--------+   +----+----+    | EVAL_S/W     |
     | WL        | BL BLB      | SL SLB          | STROBE  +--------------+
 +---v-----------v-------------v-----------------v--------------+
 | mlrow x16: 16 camcell + mlsa (precharge, keeper, StrongARM,  |--> match[15:0]
 |            SR latch)                                          |
 | mlrep: replica row, bits 15 and 14 weak (camcell_weak)        |--> rep_match (to ctrl)
 +---------------------------------------------------------------+
```

## Results

The macro's figures come from the schematic netlists, simulated by `signoff run` in the CI run of
2026-12-25 on a clean clone (commit 5c5499d), with the kit's corner models. The whole-macro
benches run ctrl in Icarus through ngspice's d_cosim. The drawn rows (mlrow and the replica mlrep)
are judged in `signoff/mlrow.toml` in the same run; the macro benches do not simulate their
extraction yet (see the open items).

| figure | limit | result | bench, source |
|---|---|---|---|
| whole-macro function (calibration, 18 writes, 53 searches) | 0 errors | 0 at typical, slow, fast, sf and fs | `array`, schematic |
| entries correct: one-bit mismatch at every position, full match, masked bits | 0 errors | 0 at every corner | `array`, schematic |
| clock to slowest match output | <= 3 ns | 1.49 (typical), 1.98 (slow), 1.41 (fast), 1.64 (sf), 1.63 (fs) | `array`, schematic |
| supply power, 200 MHz, random keys | <= 1 mW at typical | 0.876 (typical); 0.68 (slow), 1.14 (fast), 0.70 (sf), 1.10 (fs) | `array`, schematic |
| calibrated code | (3 to 12 aimed) | 11 (typical), 9 (slow), 15 (fast), 8 (sf), 15 (fs) | `array`, schematic |
| matchline difference at the strobe, 8 mismatch samples a corner | >= 150 mV | at least 828 (typical), 565 (slow), 1189 (fast), 533 (sf), 1201 (fs) | `slice`, schematic |
| slice decisions, kickback and search-line skew under mismatch | 0 errors, 10 mV, 30 mV, 20 ps | 0 errors, at most 1.33 mV on VREF, 6.6 mV on a full-match matchline and 5.5 ps, in all 40 runs | `slice`, schematic |
| search errors and cell flips under 100 mV ripple | 0 | 0 errors over 22 searches and 0 flips at typical, slow, fast, sf and fs | `ripple`, schematic |
| sense-amplifier offset sigma, 40 samples | <= 15 mV | 11.1 (typical), 13.2 (slow), 10.4 (fast), 13.5 (sf), 10.2 (fs) | `offset`, schematic |
| dynamic threshold: matchline against VREF at the first strobe that reads a one-bit mismatch (data row, replica) | >= -150 mV | -103, -41 (typical); -59, -25 (slow); -81, -30 (fast); -43, -19 (sf); -121, -43 (fs) | `dynamic`, schematic |
| delay-line step ratio, max/min | <= 1.5 | 1.23 (typical), 1.15 (slow), 1.15 (fast), 1.23 (sf), 1.21 (fs) | `dline`, schematic |
| delay-line code 15 | <= 1.4 ns | 0.94 (typical), 1.19 (slow), 0.80 (fast), 1.15 (sf), 0.90 (fs) | `dline`, schematic |
| whole pattern at 300 MHz (stretch) | 0 errors | 0 over the 53 searches at typical (clock to match 1.49 ns, 1.32 mW) | `array300`, schematic |
| drawn rows mlrow and mlrep: kit DRC, LVS | 0 errors, match | 0 errors; 193 devices and 71 ports match in each; 104.21 x 11.83 um (1232 um2) | `signoff/mlrow.toml`, drawn |
| LU.b and the space beside wide lines (own measure) | 0 | 0 on both rows (TopMetal2 not drawn, so its rule is not judged) | `make rules`, drawn |
| the drawn row with the periphery after calibration | 0 errors | 1 at typical: 42 searches right, but code 15 with cal_fail (not in sign-off yet) | `benches/row.sp` run once on 2026-12-25 from a scratch configuration like `runs/row.toml` (`make row`), extracted |
| model against transistors, search delay | <= 15 % | not built yet | `model` |

The array bench takes its time reference from the clock source ahead of the bench's clock
buffer, and reads a falling match output at 30 % and a rising one at 70 % of the supply, so
its delay figure is slightly pessimistic. `doc/calibration.png` and `doc/search.png` are drawn
from the typical array run of an earlier CI run (commit f481267), whose typical figures are the
same as this run's. `doc/mlrow_layout.png` shows the end of the
drawn row with the sense amplifier. The data row's slope at the strobe is 3.9 to 4.8 times the
replica's, so the sense amplifier reads the data row's mismatch further below VREF; the dynamic
threshold stays within the specification's 150 mV of matchline difference at every corner.

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. That CI run ended SIGNOFF
OPEN for both configurations, with exit 0: every failing item stands in `signoff/pending`.

## Running it

On a fresh machine with the tools below, from the project's root:

```
make array      # main job: the whole macro at the typical corner (about 40 CPU-minutes)
make test       # the tests: own tests, signoff run on every configuration, signoff/pending
```

`.ci/run` installs what is missing from Debian's packages, checks for the tools, for a Python
with KLayout's module (`PYTHON_EXE`) and for the kit, and runs `make test`. The own tests
(`tests/run.tcl`) check that every bench deck drives each input of the macro and hold the search
monitor of the array benches to known answers; `tests/rules_test.py` holds the own layout-rule
measure to 32 drawn cases and 7 refusals. Both print `N passed, N failed`. `make test` then
measures LU.b and the wide-line space on both drawn rows (`make rules`) and runs `signoff run` on
`signoff/ottmatchline.toml` (the macro's benches) and `signoff/mlrow.toml` (the drawn rows).
After sign-off, `make cpu-times` prints each simulation's CPU time and the sum for each bench.

Other targets: `make slice` (two mismatch samples) and `make ripple` at one corner
(`CORNER=slow`); `make row`, the drawn rows extracted with the periphery; `make lvs-kit`, the
kit's own KLayout LVS on both rows; `make mlrow-png`, the layout picture; `make plots` (needs
matplotlib). The runs too long for CI are `make crossings`, `make drift`, `make replica-open`
and `make slice-mc`; `RECORD=1` appends their result to `doc/runs.md`.

The CI run of commit 5c5499d on a clean clone took 125 minutes of wall time on 8 cores, while two
more simulations of the runs outside CI shared the machine for most of it; its simulations
summed to about 785 CPU-minutes under that load (array 266, array300 40, slice 332 for 40 runs,
ripple 64, offset 69 for 200 runs, dline and its fault 7, dynamic about 7: ngspice's time line
counts only the last of its 13 transients). Unshared, about 105 minutes is expected: over the 90
minutes aimed at, the specification's 30, and what a 2-core machine could finish in CI's 120
minutes. `signoff` starts the 300 MHz run after every other run, so it ends the job. The item
stands in `signoff/pending` as `ci_time`.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: runs every bench at every corner, judges DRC, LVS and extraction of the drawn rows, and holds each figure to the specification |
| ngspice (with XSPICE d_cosim and the Icarus bridge) | transistor-level benches |
| Icarus Verilog | ctrl inside the benches through d_cosim |
| Verilator | the logic bench (not built yet) |
| KLayout (and its Python module) | drawing the rows from the kit's PCells, the kit's DRC and LVS decks, the own rule measure |
| Magic, netgen | extraction and LVS of the drawn rows, inside `signoff` |
| OpenROAD | the stock flow on ctrl (not built yet) |
| tclsh, make | netlist generators, own tests and the build |
| Python 3 | the scripts of the runs outside CI; with matplotlib, `make plots` |

The IHP SG13G2 kit is expected under `$PDK_ROOT/ihp-sg13g2`.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one leaf block a file; `core.tcl` types out `core.sp` (whole array) and `slice.sp` |
| `rtl/` | `ctrl.sv` |
| `benches/` | ngspice decks, `array_tb.sv` (pattern driver), `search_monitor.sv` (checker and delay measure), `harness.tcl`, block benches in `blocks/` |
| `layout/` | `mlrow.py` (draws mlrow and mlrep), `rules.py` (LU.b and wide-line space), their make files |
| `runs/` | configurations and scripts of the runs outside CI |
| `signoff/` | configurations, locked limits copies, `pending` |
| `doc/` | design review table, design failures, records of the runs outside CI, plots and `plots.py` |
| `tests/` | `run.tcl`, `rules_test.py` and the tests they run, `cases/`, `faults/` (deliberate-bug patches) |

## Open items

`signoff/pending` holds every open row with its reason; CI prints it after each run. In short:

- The drawn rows are DRC clean and LVS matched, but their extracted wiring (matchline 27.8 fF
  against the 10 fF estimate, 8 to 17 fF on the sense amplifier's inner nodes) makes the
  calibration saturate with cal_fail and clock to match reach 3.19 ns at slow. The macro benches
  therefore still simulate the schematic rows (`mlrow_extracted_bench`), and the drawn row's own
  row, `row_function`, is open with its bench built (`make row`).
- The calibrated code is 14 or 15 at fast and fs, and cal_fail shows in some of their mismatch
  samples (`calibration_range`); the corner crossings at 1.32 V fail the same way
  (`corner_crossings`). A delay line that tracks the matchline swing is recorded in
  `doc/design-failures.md`, with three attempts.
- The kit's KLayout DRC deck misses part of LU.b and the space between two wide lines, and its
  LVS deck counts the tap cells as devices; both are `tool:` rows, with the own measure and
  Magic/netgen standing in.
- CI takes longer than aimed at (`ci_time`).
- The model, the logic bench in Icarus and Verilator, the reset test and the OpenROAD flow on
  ctrl, with their rows, the datasheet, the model and logic faults: not built yet.
- The runs outside CI are recorded in `doc/runs.md`: replica-open passes (cal_fail = 1), drift
  passes at tt with 2 samples, the crossings fail as above, and slice-mc has run with 2 samples
  only; its 100-sample record is open (`slice_mc`).
