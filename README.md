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

At reset, ctrl writes the replica word and binary-searches the delay code for the earliest code
at which the replica reads a one-bit mismatch through both compare stacks (search A: bit 15
through SL and /D; search B: bit 14 through SLB and D), steps one code up (the guard step) and
confirms that code with A, B and a full match; it gives code 15 and cal_fail when the search
saturates or the confirmation fails. A trial takes two cycles: A's result arrives while B
executes, and ctrl then launches the next trial, assuming that B passes when A read mismatch; if
B reads match, that search is dropped and the trial redone from the right code. Calibration ends
15 cycles after reset release (11 when it saturates), one more for each redone trial, 19 at most,
and tries the same codes as the three-cycle trials before (`tests/ctrl_cal_tb.sv` checks every
pair of earliest passing codes of A and B, and 2,000 random replicas, against that search).

## Results

The benches simulate the drawn rows and sense amplifier: `signoff` extracts mlrow, the replica
mlrep and mlsa alone (the cell that both rows place; the offset bench and the slice's stand-in
sense amplifiers use it) from their layout (`layout/mlrow.py`) with their wiring capacitance; the
periphery, ctrl (Icarus through ngspice's d_cosim) and the delay-line bench are schematics.
Every figure in the table comes from the CI run of 2026-12-26 on a clean clone of commit
42891ec (`.ci/run`, empty HOME), except where a row says otherwise.

| figure | limit | result | bench, source |
|---|---|---|---|
| whole-macro function (calibration, 18 writes, 53 searches) | 0 errors | 0 at typical, slow, fast, sf and fs; codes 9, 9, 9, 8, 9 | `array`, extracted rows |
| clock to slowest match output | <= 3 ns | 1.97 (typical), 2.49 (slow), 1.78 (fast), 2.05 (sf), 1.97 (fs) | `array`, extracted rows |
| supply power, 200 MHz, random keys | <= 1 mW at typical | **1.18 at typical, missed**; 0.93 (slow), 1.49 (fast), 0.94 (sf), 1.45 (fs); by block below | `array`, extracted rows |
| calibrated code under mismatch, 8 samples a corner | (3 to 12 aimed) | 8-10 (typical), 9-11 (slow), 8-9 (fast), 8-9 (sf), 9-10 (fs); no cal_fail in the 40 runs | `slice`, extracted rows |
| matchline difference at the strobe, 8 mismatch samples a corner | >= 150 mV | at least 889 (typical), 559 (slow), 1209 (fast), 533 (sf), 1217 (fs) | `slice`, extracted rows |
| slice decisions, kickback and search-line skew under mismatch | 0 errors, 10 mV, 30 mV, 20 ps | 0 errors, at most 4.6 mV on VREF, 25.8 mV on a full-match matchline and 11.5 ps, in all 40 runs | `slice`, extracted rows |
| the drawn row with the periphery after calibration: one-bit mismatch at each of 16 positions in both polarities, masked bits, full match | 0 errors | 0 at typical, slow, fast, sf and fs; codes 9, 10, 9, 9, 10; SIGNOFF PASS for `signoff/mlrow.toml` | `row`, extracted rows and mlsa |
| search errors and cell flips under 100 mV ripple | 0 | 0 errors and 0 flips at typical, slow, fast, sf and fs; codes 9, 10, 9, 8, 9 | `ripple`, extracted rows |
| sense-amplifier offset sigma, 40 samples | <= 15 mV | 8.2 (typical), 9.6 (slow), 6.5 (fast), 9.7 (sf), 6.4 (fs); means 0.05 to 0.97 mV | `offset`, extracted mlsa |
| dynamic threshold (lower of data row and replica) | >= -150 mV | -5.9 (typical), +17.6 (slow), +13.9 (fast), +20.8 (sf), -2.3 (fs) | `dynamic`, extracted rows |
| delay-line step ratio, max/min | <= 1.5 | 1.27 (typical), 1.36 (slow), 1.26 (fast), 1.36 (sf), 1.27 (fs) | `dline`, schematic |
| delay-line code 15 | <= 1.4 ns | 1.23 (typical), 1.31 (slow), 1.29 (fast), 1.15 (sf), 1.38 (fs) | `dline`, schematic |
| whole pattern at 300 MHz (stretch) | 0 errors | 0 at typical, code 9, clock to match 1.91 ns, 1.77 mW | `array300`, extracted rows |
| drawn rows mlrow and mlrep and mlsa alone: kit DRC, LVS | 0 errors, match | 0 errors, match (signoff's Magic and netgen LVS); rows 77.59 x 11.16 um (865.9 um2), camcell 2.67 x 11.16 um (29.8 um2), mlsa 28.47 x 10.84 um in the 11.16 um pitch (308.6 um2) | `signoff/mlrow.toml`, drawn |
| the kit's own KLayout LVS on both rows | match | mlrow and mlrep match, the deck's extraction compared as it comes out (`make lvs-kit`, 2026-12-26, on 9f281b8's layout, which 42891ec keeps) | `make lvs-kit`, drawn |
| LU.b and the space beside wide lines (own measure) | 0 | 0 on both rows and mlsa (TopMetal2 not drawn, so its rule is not judged) | `make rules`, drawn |
| model against transistors, search delay | <= 15 % | not built yet | `model` |

Supply power by block group at typical (the array bench feeds each group from the 1-ohm-fed
supply through its own 0 V ammeter and prints each over the same window as the total; CI run of
42891ec, extracted rows; within 2 uW of the CI run of 9f281b8 block by block). It is 5.9 pJ a search,
23 fJ a bit.

| block group | mW |
|---|---|
| rows: cells, matchline precharge and keepers, 17 sense amplifiers | 0.653 |
| search-line drivers and lines (sldrv) | 0.191 |
| phase: PRE_B, LAT_B, EVAL_S, EVAL_W, STR_EN | 0.159 |
| delay line and STROBE | 0.151 |
| standard-cell buffers from ctrl | 0.013 |
| word-line drivers, write drivers | 0.006, 0.006 |
| total | 1.177 |

The sense amplifiers take about 125 fJ a strobe each (0.43 mW with their matchline share; a
scratch deck of the drawn mlsa, `doc/design-failures.md`), the matchlines about 0.2 mW. Three
recorded attempts brought the total from 1.62 mW (CI of 8f36341) to 1.18: the cell drawn by
placement (1.345 mW), then the periphery sized for its loads. The rest needs a sense amplifier
drawn with less wiring on its strobe nodes, and then search lines that switch only on changed key
bits; the row stays in `signoff/pending`.

The cell is drawn by placement with local wiring (`layout/mlrow.py`, no router): camcell is
2.67 x 11.16 um (29.8 um2, from 4.28 x 11.93), the row pitch being mlsa's 11.16 um frame, with
compare stacks 0.40 um wide. Extracted wiring of the drawn row (signoff's Magic extraction,
`signoff run signoff/mlrow.toml --only drc,lvs,pex`, fF, an inner column): SL 1.37 on Metal4
(3.35 before), SLB 1.33 on Metal5 (3.38), BL 2.76 (5.3), BLB 2.75 (5.5) a row; WL 18.1 (21.5);
matchline 14.8 on Metal3 (21.2); the sense amplifier's on/op 6.6/6.8, x1/x2 4.2/4.0, g1/g2
5.0/4.9. The search lines lie between a bit line and the storage nodes' Metal2, about 0.03 fF
from q and qb. The taps are drawn as plain ties, which the kit's LVS deck joins to the substrate
and wells as the schematics do. The sense amplifier's inputs pass through transmission gates
(pmos on STROBE, nmos on its inverse), with half switches on both sides; its wiring is
mirror-symmetric about the input pair, with on and op crossing over on the axis.

The lighter matchline raised the full-match matchline's kick across the strobe (at most 25.8 mV
at fs against 17.2 mV in the CI run of 8f36341; limit 30), and the narrower stacks moved the
calibrated code up (12 to 15 at slow under mismatch in the CI run of 9f281b8). The delay line
now carries two of its load units always switched in, so that code 0 starts two steps later
and the fixed part scales with the steps over the corners: the codes sit at 8 to 11 at the five
corners under mismatch and at 7 to 12 at the five corner crossings (`make crossings`,
`doc/runs.md`), and code 15 takes at most 1.38 ns at the corners (fs). At slow process, 1.32 V
and 85 C code 15 takes 1.646 ns, beyond the own 1.4 ns, though calibration there chose code 11
and read right (`corner_crossings`). `make drift` at ss and ff (calibrated at 1.08 V, 0 C, VREF
0.84 V and searched at 1.32 V, 85 C, VREF 0.76 V with the code held, and the reverse; two
mismatch samples a direction) read every search right with at least 577 mV of matchline
difference. `make slice-mc` (`doc/runs.md`, 2026-12-26, commit d69e265): 100 mismatch samples at
typical and 99 at slow (sample 81 stopped at the start, on the bench's stop condition), no search
error and no cal_fail, least matchline difference 829.4 mV (typical) and 494.6 mV (slow), codes
8 to 10 and 8 to 12; the SL-to-SLB skew reached 19.1 ps at typical and 30.7 ps at slow (sample
98), over the own 20 ps in 3 slow samples.

The array bench takes its time reference from the clock source ahead of the bench's clock
buffer, and reads a falling match output at 30 % and a rising one at 70 % of the supply, so
its delay figure is slightly pessimistic. `doc/calibration.png` (the replica's matchline in each
calibration search, named by its key) and `doc/search.png` (a full match, two one-bit mismatches
and their match outputs) are drawn by `make plots` from the typical array run of the CI run of
42891ec, extracted rows. `doc/mlrow_layout.png` shows the end of the
drawn row (bits 2 to 0) with the west end of the sense amplifier.

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. The CI run of 42891ec
ended SIGNOFF PASS for `signoff/mlrow.toml` (with its planted layout fault caught) and SIGNOFF OPEN
for `signoff/ottmatchline.toml` (exit 0): every row that fails is on the pending list (power, and
the model, logic and flow rows whose parts are not built); its planted delay-line fault is caught.

## Running it

On a fresh machine with the tools below, from the project's root:

```
make array      # main job: the whole macro at the typical corner (about 32 CPU-minutes)
make test       # the tests: own tests, signoff run on every configuration, signoff/pending
```

`.ci/run` installs what is missing from Debian's packages, checks for the tools, for a Python
with KLayout's module (`PYTHON_EXE`) and for the kit, and runs `make test`. The own tests
(`tests/run.tcl`) check that every bench deck drives each input of the macro and hold the search
monitor of the array benches and ctrl's calibration (`tests/ctrl_cal_tb.sv`) to known answers;
`tests/rules_test.py` holds the own layout-rule measure to 32 drawn cases and 7 refusals. Both
print `N passed, N failed`. `make test` then measures LU.b and the wide-line space on both drawn
rows (`make rules`) and runs `signoff run` on `signoff/mlrow.toml` (the drawn rows, on one core)
and `signoff/ottmatchline.toml` (the macro's benches, on the other cores) side by side, so that
no more simulations run than there are cores (`CORES`, from `nproc` unless given). After
sign-off, `make cpu-times` prints each simulation's CPU time and the sum for each bench.

Other targets: `make slice` (two mismatch samples) and `make ripple` at one corner
(`CORNER=slow`); `make row`, the bench `row` of `signoff/mlrow.toml` at one corner; `make
lvs-kit`, the kit's own KLayout LVS on both rows; `make mlrow-png`, the layout picture; `make
plots` (needs matplotlib). The runs too long for CI are `make crossings`, `make drift`, `make
replica-open` and `make slice-mc`; `RECORD=1` appends their result to `doc/runs.md`.

## CI time

The CI run of fbcd8dd (the code of this tree) on a clean clone took 78 minutes of wall time on 8
cores (4706 s), exit 0, with 588 CPU-minutes of ngspice analysis: array 183 for five corners,
array300 34, slice 229 for 40 runs, row 67 for five corners, ripple 47, offset 26 for 200 runs,
dline and its fault 1.1, dynamic 0.8. The array, array300, row and dynamic benches printed the
same figures as the table (CI of 42891ec); the slice's stand-in sense
amplifiers are now one instance (m=14), and there it gave ml_diff at least 890.7 (typical),
560.6 (slow), 1210.6 (fast), 532.9 (sf), 1217.2 mV (fs), codes 8 to 11, no cal_fail, VREF kick at
most 5.19 mV, matchline kick at most 26.5 mV and skew at most 10.6 ps in the 40 runs; ripple 0
errors and 0 flips at every corner; delay-line code 15 at most 1.382 ns (fs), step ratio at most
1.37 (sf). SIGNOFF PASS for `signoff/mlrow.toml`, SIGNOFF OPEN for `signoff/ottmatchline.toml`
with only pending rows failing. The unchanged array deck took 12 % more CPU time than in CI of
42891ec (77 minutes, 583 CPU-minutes), so the machine's load hides most of the saving; a 2-core
machine would need about 290 minutes. The specification aims at 30 minutes and the project at
60 minutes and 450 CPU-minutes; the item stands in `signoff/pending` as `ci_time`
(`doc/design-failures.md`, "CI time: one instance for the stand-in sense amplifiers").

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

- Supply power: 1.18 mW at typical against 1 mW after three recorded attempts
  (`ottmatchline:spec:power`; by block above).
- The delay line's code 15 at slow process, 1.32 V, 85 C takes 1.646 ns against the own
  1.4 ns; calibration there reads right at code 11 (`corner_crossings`).
- `make slice-mc` (100 mismatch samples at typical and slow) read every search right with at
  least 494.6 mV of matchline difference, but the SL-to-SLB skew passed the own 20 ps in 3 of 99
  slow samples, at most 30.7 ps (`slice_mc_skew`).
- CI takes 78 minutes against the 60 aimed at (`ci_time`).
- The kit's KLayout DRC deck misses part of LU.b and the space between two wide lines, and
  signoff's Magic extraction lumps a net's diffusion onto a device whose source and drain are
  both on it; both are `tool:` rows.
- The model, the logic bench in Icarus and Verilator, the reset test and the OpenROAD flow on
  ctrl, with their rows, the datasheet, the model and logic faults: not built yet.
