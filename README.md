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

The benches simulate the drawn rows: `signoff` extracts mlrow and the replica mlrep from their
layout (`layout/mlrow.py`) with their wiring capacitance, and the schematic's wire estimates are
gone; the periphery, ctrl (Icarus through ngspice's d_cosim) and the offset and delay-line
benches are schematics. Figures from the CI run of 2026-12-25 on a clean clone of commit 244ca56
("CI 244ca56") unless marked "trial" (single `signoff sim` runs of the same day, named in
`doc/design-failures.md`).

| figure | limit | result | bench, source |
|---|---|---|---|
| whole-macro function (calibration, 18 writes, 53 searches) | 0 errors | 0 at typical, slow, fast, sf and fs; codes 11, 12, 11, 11, 12 | `array`, extracted rows |
| clock to slowest match output | <= 3 ns | 1.86 (typical), 2.45 (slow), 1.67 (fast), 2.03 (sf), 1.96 (fs) | `array`, extracted rows |
| supply power, 200 MHz, random keys | <= 1 mW at typical | **1.58 at typical, missed**; 1.23 (slow), 2.00 (fast), 1.26 (sf), 1.94 (fs) | `array`, extracted rows |
| calibrated code under mismatch, 8 samples a corner | (3 to 12 aimed) | 10-12 (typical), **12-14 (slow)**, 10-11 (fast), 10-12 (sf), 11-12 (fs); no cal_fail in the 40 runs | `slice`, extracted rows |
| matchline difference at the strobe, 8 mismatch samples a corner | >= 150 mV | at least 1007 (typical), 693 (slow), 1287 (fast), 668 (sf), 1295 (fs) | `slice`, extracted rows |
| slice decisions, kickback and search-line skew under mismatch | 0 errors, 10 mV, 30 mV, 20 ps | 0 errors, at most 2.8 mV on VREF, 13.6 mV on a full-match matchline and 8.9 ps, in all 40 runs | `slice`, extracted rows |
| the drawn row with the periphery after calibration: one-bit mismatch at each of 16 positions in both polarities, masked bits, full match | 0 errors | 0 at every corner, codes 11, 12, 11, 11, 12; open, as signoff counts it met on the schematic while the bench's 14 stand-in sense amplifiers are the schematic mlsa | `row` in `signoff/mlrow.toml`, extracted rows |
| search errors and cell flips under 100 mV ripple | 0 | 0 errors and 0 flips at typical, slow, fast, sf and fs | `ripple`, extracted rows |
| sense-amplifier offset sigma, 40 samples | <= 15 mV | 10.3 (typical), 12.6 (slow), 9.7 (fast), 13.3 (sf), 9.4 (fs) (sample standard deviation of the printed offsets) | `offset`, schematic |
| dynamic threshold (data row, replica) | >= -150 mV | -113, -67 (typical); -59, -44 (slow); **-157, -77 (fast)**; -67, -54 (sf); **-214, -93 (fs)**: missed at fast and fs | `dynamic`, extracted rows |
| delay-line step ratio, max/min | <= 1.5 | 1.26 (typical), 1.27 (slow), 1.25 (fast), 1.31 (sf), 1.23 (fs) | `dline`, schematic |
| delay-line code 15 | <= 1.4 ns | 1.13 (typical), 1.22 (slow), 1.18 (fast), 1.09 (sf), 1.26 (fs) | `dline`, schematic |
| whole pattern at 300 MHz (stretch) | 0 errors | 0 at typical, code 11, clock to match 1.85 ns, 2.31 mW | `array300`, extracted rows |
| drawn rows mlrow and mlrep: kit DRC, LVS | 0 errors, match | 0 errors, match; 101.01 x 11.93 um (1204.5 um2) each | `signoff/mlrow.toml`, drawn |
| LU.b and the space beside wide lines (own measure) | 0 | 0 on both rows (TopMetal2 not drawn, so its rule is not judged) | `make rules`, drawn |
| model against transistors, search delay | <= 15 % | not built yet | `model` |

Extracted wiring of the drawn row (signoff's Magic extraction, fF): matchline 19.7, the sense
amplifier's on/op 6.3/6.6, x1/x2 4.1/4.1, g1/g2 4.3/3.9, MATCH 6.7; BL 5.3, BLB 5.5, SL 3.35 a
row; WL 21.5.

The array bench takes its time reference from the clock source ahead of the bench's clock
buffer, and reads a falling match output at 30 % and a rising one at 70 % of the supply, so
its delay figure is slightly pessimistic. `doc/calibration.png` and `doc/search.png` are drawn
from the typical array run of an earlier CI run (commit f481267), on the schematic rows with
the old delay line; they are not redrawn yet. `doc/mlrow_layout.png` shows the end of the
drawn row with the sense amplifier. The data row's matchline falls 2 to 4 times faster than the
replica's at the strobe, so the sense amplifier reads the data row's mismatch further below
VREF; at fast and fs that is now beyond the specification's 150 mV (see the open items).

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. The CI run of 244ca56
ended SIGNOFF OPEN for `signoff/mlrow.toml` and SIGNOFF FAIL for `signoff/ottmatchline.toml`
(exit 2): the ripple bench still read the cells' stored bits under their schematic names
(`xc0.q`), which the extracted rows call `xc0_q`, so its two rows gave no value at any corner.
The deck is mended (and the dynamic bench's initial condition likewise); the ripple figures
above are the ones its runs printed before that read, and the mend has been run by hand at
typical and fs only (see the open items).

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
(`CORNER=slow`); `make row`, the bench `row` of `signoff/mlrow.toml` at one corner; `make lvs-kit`, the
kit's own KLayout LVS on both rows; `make mlrow-png`, the layout picture; `make plots` (needs
matplotlib). The runs too long for CI are `make crossings`, `make drift`, `make replica-open`
and `make slice-mc`; `RECORD=1` appends their result to `doc/runs.md`.

The CI run of commit 244ca56 on a clean clone took about 123 minutes of wall time on 8 cores,
unshared; its simulations summed to 712 CPU-minutes (array 210 for five corners, array300 39,
slice 268 for 40 runs, row 85 for five corners, ripple 55, offset 50 for 200 runs, dline and its
fault 5, dynamic under 1: ngspice's time line counts only the last of its 13 transients). That
is over the 90 minutes aimed at and the specification's 30, and more than a 2-core machine
could finish in CI's 120 minutes; `signoff` starts the 300 MHz run last, so it ends the job.
The item stands in `signoff/pending` as `ci_time`.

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

- Supply power: 1.58 mW at typical with the drawn rows extracted, against 1 mW
  (`ottmatchline:spec:power`); the extracted search-line, matchline and sense-amplifier wiring
  and the wider compare stacks cost it, and no attempt to cut it has been made yet.
- Dynamic threshold: on the extracted rows the data row's mismatch is read 157 mV (fast) and
  214 mV (fs) below VREF, against -150 mV (`ottmatchline:spec:dynamic_threshold`): its
  matchline now falls fast at the strobe and the sense amplifier's input lags it by about 80 ps.
- The calibrated code reaches 14 at slow under mismatch, above the 3 to 12 aimed at
  (`calibration_range`); no run reported cal_fail.
- The drawn row's own row, `row_function`: its bench reads every search right on the extracted
  rows, but its 14 stand-in sense amplifiers are the schematic mlsa, which has no layout of its
  own yet (`mlrow:spec:row_function`).
- The corner crossings have not been rerun since the tracking delay line and the drawn rows
  (`corner_crossings`); one of them, slow process at 1.32 V, 85 C, VREF 0.76 V, calibrated to
  code 11 without cal_fail on the schematic rows.
- The kit's KLayout DRC deck misses part of LU.b and the space between two wide lines, and its
  LVS deck counts the tap cells as devices; both are `tool:` rows, with the own measure and
  Magic/netgen standing in.
- CI takes longer than aimed at (`ci_time`).
- The model, the logic bench in Icarus and Verilator, the reset test and the OpenROAD flow on
  ctrl, with their rows, the datasheet, the model and logic faults: not built yet.
- The runs outside CI are recorded in `doc/runs.md`, all before the drawn rows and the tracking
  delay line: replica-open passed (cal_fail = 1), drift passed at tt with 2 samples, the
  crossings failed, and slice-mc has run with 2 samples only; its 100-sample record is open
  (`slice_mc`).
