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

The benches simulate the drawn rows and sense amplifier: `signoff` extracts mlrow, the replica
mlrep and mlsa alone (the cell that both rows place; the offset bench and the slice's stand-in
sense amplifiers use it) from their layout (`layout/mlrow.py`) with their wiring capacitance; the
periphery, ctrl (Icarus through ngspice's d_cosim) and the delay-line bench are schematics.
Every figure in the table comes from the CI run of 2026-12-26 on a clean clone of commit
8f36341, except where a row says otherwise.

| figure | limit | result | bench, source |
|---|---|---|---|
| whole-macro function (calibration, 18 writes, 53 searches) | 0 errors | 0 at typical, slow, fast, sf and fs; codes 10, 10, 10, 9, 10 | `array`, extracted rows |
| clock to slowest match output | <= 3 ns | 1.90 (typical), 2.45 (slow), 1.73 (fast), 2.04 (sf), 1.96 (fs) | `array`, extracted rows |
| supply power, 200 MHz, random keys | <= 1 mW at typical | **1.62 at typical, missed**; 1.27 (slow), 2.07 (fast), 1.30 (sf), 1.99 (fs) | `array`, extracted rows |
| calibrated code under mismatch, 8 samples a corner | (3 to 12 aimed) | 9-10 (typical), 9-11 (slow), 9-10 (fast), 8-10 (sf), 9-10 (fs); no cal_fail in the 40 runs | `slice`, extracted rows |
| matchline difference at the strobe, 8 mismatch samples a corner | >= 150 mV | at least 858 (typical), 489 (slow), 1208 (fast), 515 (sf), 1173 (fs) | `slice`, extracted rows |
| slice decisions, kickback and search-line skew under mismatch | 0 errors, 10 mV, 30 mV, 20 ps | 0 errors, at most 4.6 mV on VREF, 17.2 mV on a full-match matchline and 9.0 ps, in all 40 runs | `slice`, extracted rows |
| the drawn row with the periphery after calibration: one-bit mismatch at each of 16 positions in both polarities, masked bits, full match | 0 errors | 0 at typical, slow, fast, sf and fs; codes 10, 10, 9, 8, 10; SIGNOFF PASS for `signoff/mlrow.toml` | `row`, extracted rows and mlsa |
| search errors and cell flips under 100 mV ripple | 0 | 0 errors and 0 flips at typical, slow, fast, sf and fs; codes 9, 10, 9, 8, 10 | `ripple`, extracted rows |
| sense-amplifier offset sigma, 40 samples | <= 15 mV | 8.2 (typical), 9.6 (slow), 6.5 (fast), 9.7 (sf), 6.4 (fs); means 0.05 to 0.97 mV | `offset`, extracted mlsa |
| dynamic threshold (lower of data row and replica) | >= -150 mV | -2.8 (typical), +16.3 (slow), +3.4 (fast), +19.0 (sf), -11.4 (fs) | `dynamic`, extracted rows |
| delay-line step ratio, max/min | <= 1.5 | 1.24 (typical), 1.30 (slow), 1.28 (fast), 1.34 (sf), 1.20 (fs) | `dline`, schematic |
| delay-line code 15 | <= 1.4 ns | 1.14 (typical), 1.23 (slow), 1.19 (fast), 1.10 (sf), 1.26 (fs) | `dline`, schematic |
| whole pattern at 300 MHz (stretch) | 0 errors | 0 at typical, code 10, clock to match 1.86 ns, 2.38 mW | `array300`, extracted rows |
| drawn rows mlrow and mlrep and mlsa alone: kit DRC, LVS | 0 errors, match | 0 errors, match; rows 77.59 x 11.16 um (865.9 um2), camcell 2.67 x 11.16 um (29.8 um2), mlsa 28.47 x 10.84 um drawn in an 11.16 um pitch (308.6 um2); `signoff run signoff/mlrow.toml --only drc,lvs,pex` on the redrawn cell, not the CI run | `signoff/mlrow.toml`, drawn |
| LU.b and the space beside wide lines (own measure) | 0 | 0 on both rows and mlsa (TopMetal2 not drawn, so its rule is not judged); `make rules` on the redrawn cell | `make rules`, drawn |
| model against transistors, search delay | <= 15 % | not built yet | `model` |

The cell was then redrawn by placement (camcell 2.67 x 11.16 um against 4.28 x 11.93, compare
stacks 0.40 um wide against 0.60): the bench rows above are of the old drawing until the next
CI run. Extracted wiring of the redrawn row (signoff's Magic extraction, `signoff run
signoff/mlrow.toml --only drc,lvs,pex`, fF; an inner column): matchline 14.8 (old 21.2), BL
2.76 (5.3), BLB 2.75 (5.5), SL 1.37 on Metal4 (3.35), SLB 1.33 on Metal5 (3.38) a row; WL 18.1
(21.5); the sense amplifier's on/op 6.6/6.8, x1/x2 4.2/4.0, g1/g2 5.0/4.9, as before. The
sense amplifier's inputs pass through transmission gates (pmos on STROBE, nmos on its inverse),
with half switches on both sides; its wiring is mirror-symmetric about the input pair,
with on and op crossing over on the axis, so that the strobe's own nodes couple equally into
both latch outputs (the first drawing read the matchline 46 mV high; see
`doc/design-failures.md`).

The array bench takes its time reference from the clock source ahead of the bench's clock
buffer, and reads a falling match output at 30 % and a rising one at 70 % of the supply, so
its delay figure is slightly pessimistic. `doc/calibration.png` and `doc/search.png` are drawn
from the typical array run of an earlier CI run (commit f481267), on the schematic rows with
the old delay line; they are not redrawn yet. `doc/mlrow_layout.png` shows the end of the
drawn row (bits 2 to 0) with the west end of the sense amplifier.

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. The CI run of 8f36341
ended SIGNOFF PASS for `signoff/mlrow.toml` and SIGNOFF OPEN for `signoff/ottmatchline.toml`
(exit 0): every row that fails is on the pending list (power, and the model, logic and flow rows
whose parts are not built).

## Running it

On a fresh machine with the tools below, from the project's root:

```
make array      # main job: the whole macro at the typical corner (about 32 CPU-minutes)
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
(`CORNER=slow`); `make row`, the bench `row` of `signoff/mlrow.toml` at one corner; `make lvs-kit`, the
kit's own KLayout LVS on both rows; `make mlrow-png`, the layout picture; `make plots` (needs
matplotlib). The runs too long for CI are `make crossings`, `make drift`, `make replica-open`
and `make slice-mc`; `RECORD=1` appends their result to `doc/runs.md`.

The CI run of commit 8f36341 on a clean clone took 98 minutes of wall time on 8 cores (5897 s;
ngspice's CPU-minutes: array 212 for five corners, array300 29, slice 301 for 40 runs, row 117
for five corners, ripple 48, offset 24 for 200 runs, dline and its fault 10, dynamic under 1).
That of 244ca56 took 123 minutes, and the project CI of the next submission ran past its
7200 s. In 8f36341 the offset bench steps at 50 ps instead of 10, the macro decks run at a
relative tolerance of 2e-3 with a 100 ps step bound where they have no mismatch, and `make test`
signs off the two configurations side by side. Running side by side put 13 simulations on the
8 cores for the row bench's first 24 minutes, and the runs that shared them took 50 to 70 % more
CPU time (the typical slice samples 1 to 6 against 7 and 8), so the gain is smaller than the
CPU cuts alone. The specification aims at 30 minutes; the item stands in `signoff/pending` as
`ci_time`.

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

- Supply power: 1.62 mW at typical against 1 mW (`ottmatchline:spec:power`). Measured by
  block: search lines and their drivers 0.44 mW, matchline precharge 0.30, delay line 0.23, the
  sense amplifiers' strobe buffers 0.22, phase 0.21, their latches 0.16 (on 1.58 mW, before the
  transmission gates). One scratch attempt (the delay line's comparator off while idle, the
  bit-line precharge on EVAL_W) gave 1.49 mW; under 1 mW needs search lines that switch only on
  changed key bits, or a lower matchline swing.
- The corner crossings (`make crossings`, 2026-12-26): all five calibrate without cal_fail and
  read every search right, but the delay line's code 15 takes 1.496 ns at slow process, 1.32 V,
  85 C against the own 1.4 ns (`corner_crossings`).
- The kit's KLayout DRC deck misses part of LU.b and the space between two wide lines, its LVS
  deck counts the tap cells as devices, and signoff's Magic extraction lumps a net's diffusion
  onto a device whose source and drain are both on it; all three are `tool:` rows.
- CI takes longer than aimed at (`ci_time`).
- The model, the logic bench in Icarus and Verilator, the reset test and the OpenROAD flow on
  ctrl, with their rows, the datasheet, the model and logic faults: not built yet.
- The runs outside CI are recorded in `doc/runs.md`: the crossings above; replica-open passed
  (cal_fail = 1) on the extracted data rows; drift (tt, 2 samples) and slice-mc (2 samples) ran
  only before the drawn rows and the tracking delay line, and the 100-sample record is open
  (`slice_mc`).
