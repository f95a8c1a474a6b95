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

Every figure below comes from the schematic netlists (no layout exists yet), simulated by
`signoff run` in the CI run of 2026-12-25 on a clean clone (commit f481267), with the kit's corner
models. The whole-macro benches run ctrl in Icarus through ngspice's d_cosim.

| figure | limit | result | bench, source |
|---|---|---|---|
| whole-macro function (calibration, 18 writes, 53 searches) | 0 errors | 0 at typical, slow, fast, sf and fs | `array`, schematic |
| entries correct: one-bit mismatch at every position, full match, masked bits | 0 errors | 0 at every corner | `array`, schematic |
| clock to slowest match output | <= 3 ns | 1.49 (typical), 2.02 (slow), 1.41 (fast), 1.64 (sf), 1.63 (fs) | `array`, schematic |
| supply power, 200 MHz, random keys | <= 1 mW at typical | 0.876 (typical); 0.68 to 1.14 at the other corners | `array`, schematic |
| calibrated code | (3 to 12 aimed) | 11 (typical), 10 (slow), 15 (fast), 8 (sf), 15 (fs) | `array`, schematic |
| matchline difference at the strobe, 8 mismatch samples a corner | >= 150 mV | at least 828 (typical), 565 (slow), 1189 (fast), 533 (sf), 1202 (fs) in the 29 runs that finished; 11 runs stalled in the supply ramp, so the row is open | `slice`, schematic |
| slice decisions, kickback and search-line skew under mismatch | 0 errors, 10 mV, 30 mV, 20 ps | 0 errors, at most 1.33 mV on VREF, 6.6 mV on a full-match matchline and 5.5 ps, in the same 29 runs | `slice`, schematic |
| search errors and cell flips under 100 mV ripple | 0 | 0 errors over 22 searches and 0 flips at typical, slow, fast, sf and fs | `ripple`, schematic |
| sense-amplifier offset sigma, 40 samples | <= 15 mV | 11.1 (typical), 13.2 (slow), 10.4 (fast), 13.5 (sf), 10.2 (fs) | `offset`, schematic |
| delay-line step ratio, max/min | <= 1.5 | 1.23 (typical), 1.15 (slow), 1.15 (fast), 1.23 (sf), 1.21 (fs) | `dline`, schematic |
| delay-line code 15 | <= 1.4 ns | 0.94 (typical), 1.19 (slow), 0.80 (fast), 1.15 (sf), 0.90 (fs) | `dline`, schematic |
| whole pattern at 300 MHz (stretch) | 0 errors | 0 over the 53 searches at typical (clock to match 1.49 ns, 1.32 mW) | `array300`, schematic |
| model against transistors, search delay | <= 15 % | not built yet | `model` |

The array bench takes its time reference from the clock source ahead of the bench's clock
buffer, and reads a falling match output at 30 % and a rising one at 70 % of the supply, so
its delay figure is slightly pessimistic. `doc/calibration.png` and `doc/search.png` are drawn
from the typical array run of the same CI run (`make plots`).

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. That CI run ended SIGNOFF
FAIL, because the five slice rows fed by the stalled runs were not in `signoff/pending` yet; they
are now, and the verdict stands at SIGNOFF OPEN while the items of `signoff/pending` stand.
The CI run of commit 26e6597 on a clean clone, with those rows pending, had given the same array, slice, offset, ripple and dline figures when this was written; its 300 MHz run and the fault check had not finished, so its verdict is not known here.

## Running it

On a fresh machine with the tools below, from the project's root:

```
make array      # main job: the whole macro at the typical corner (about 40 CPU-minutes)
make test       # the tests: own tests, signoff run on every configuration, signoff/pending
```

`.ci/run` installs what is missing from Debian's packages, checks for the tools and runs
`make test`. The own tests (`tests/run.tcl`) check that every bench deck drives each input of the
macro and hold the search monitor of the array benches to known answers; they print
`N passed, N failed`. After sign-off, `make cpu-times` prints each simulation's CPU time and the
sum for each bench. `make slice` (two mismatch samples) and `make ripple` run those benches at one
corner (`CORNER=slow`), and `make plots` redraws the plots in `doc/` (it needs matplotlib).

CI on a clean clone runs about 575 CPU-minutes of simulation (CI run of commit f481267): array
192 (37 to 40 a corner), array300 53, slice 180 (40 runs, 4.7 to 7.3 each), ripple 65 (5 runs),
offset 79 (200 runs), dline and its fault 13. On 8 cores that is 72 minutes if the runs were
perfectly packed, but `signoff` starts the runs in the order of the rows, so the 300 MHz run
starts after every slice, offset and ripple run and ends the job. That run
took 116 minutes of wall time on 8 cores, of which the last 45 shared the machine with a second
CI run, so about 100 minutes is expected unshared: over the 90 minutes aimed at, the
specification's 30, and far over what a 2-core machine could finish in CI's 120 minutes. The
item stands in `signoff/pending` as `ci_time`.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: runs every bench at every corner and holds each figure to the specification |
| ngspice (with XSPICE d_cosim and the Icarus bridge) | transistor-level benches |
| Icarus Verilog | ctrl inside the benches through d_cosim |
| Verilator | the logic bench (not built yet) |
| KLayout, Magic, netgen | layout, DRC, extraction and LVS of mlrow (not built yet) |
| OpenROAD | the stock flow on ctrl (not built yet) |
| tclsh, make | netlist generators, own tests and the build |
| Python 3 with matplotlib | `make plots` only |

The IHP SG13G2 kit is expected under `$PDK_ROOT/ihp-sg13g2`.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one leaf block a file; `core.tcl` types out `core.sp` (whole array) and `slice.sp` |
| `rtl/` | `ctrl.sv` |
| `benches/` | ngspice decks, `array_tb.sv` (pattern driver), `search_monitor.sv` (checker and delay measure), `harness.tcl`, block benches in `blocks/` |
| `signoff/` | configuration, locked limits copy, `pending` |
| `doc/` | design review table, design failures, plots and `plots.py` |
| `tests/` | `run.tcl` and the tests it runs, `cases/`, `faults/` (deliberate-bug patches) |

## Open items

`signoff/pending` holds every open row with its reason; CI prints it after each run. In short:

- The slice rows (matchline difference, decisions, kickback, search-line skew): 11 of the 40
  mismatch runs stall with "timestep too small" in the supply ramp, so their figures are
  missing; the 29 that finish meet every limit.
- CI takes about 100 minutes on 8 cores, over the 90 aimed at (`ci_time`).
- The calibrated code reaches 15 at fast and fs, the end of the delay range; the corners and
  mismatch are closed in the next step of the work.
- The model, the logic bench in Icarus and Verilator, the reset test and the OpenROAD flow on
  ctrl, with their rows: not built yet.
- The drawn mlrow with its analog configuration and extracted bench, the datasheet, the layout,
  model and logic faults, the drift, slice Monte Carlo and replica-open runs, the corner
  crossings and the fast-slope offset case: not built yet.
