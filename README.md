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
`signoff` with the kit's corner models; each names its bench and corner. Figures that CI has
not produced yet say so.

| figure | limit | result | run |
|---|---|---|---|
| whole-macro function at typical and every corner | 0 errors | not met: in a partial run calibration failed at typical, slow, fast and sf, and the first unmasked full matches read mismatch | `array` (partial, killed after about 35 of 100 cycles), schematic |
| clock to slowest match output | <= 3 ns | not measured: no array run has finished | `array` |
| supply power, 200 MHz, random keys | <= 1 mW | not measured | `array` |
| sense-amplifier offset sigma, 40 samples | <= 15 mV | 11.1 (typical), 13.1 (slow), 10.4 (fast), 13.6 (sf), 10.2 (fs) | `offset`, schematic |
| delay-line step ratio, max/min | <= 1.5 | 1.19 (typical), 1.15 (slow), 1.17 (fast), 1.16 (sf), 1.18 (fs) | `dline`, schematic |
| delay-line code 15 | <= 1.4 ns | 0.94 (typical), 1.19 (slow), 0.81 (fast), 1.16 (sf), 0.90 (fs) | `dline`, schematic |
| matchline difference at the strobe, under mismatch | >= 150 mV | not measured: the slice bench is not in sign-off yet | `slice` |
| search errors and cell flips under 100 mV ripple | 0 | not measured: the ripple bench is not in sign-off yet | `ripple` |
| model against transistors, search delay | <= 15 % | not built yet | `model` |

The array bench takes its time reference from the clock source ahead of the bench's clock
buffer, and reads a falling match output at 30 % and a rising one at 70 % of the supply, so
its delay figure is slightly pessimistic.

The offset and delay-line figures come from `signoff sim` runs of those benches at each corner
(offset with 40 fixed-seed mismatch samples); the array figures from the first CI run, which was
stopped before its array runs ended.

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. The current verdict is
SIGNOFF OPEN while the items of `signoff/pending` stand. The whole-macro benches (array,
array300, slice, ripple) are not part of sign-off yet because they do not fit CI's time; they run
from `benches/long.toml` (`make array`, `make slice`, `make ripple`).

## Running it

On a fresh machine with the tools below, from the project's root:

```
make array      # main job: the whole macro at the typical corner, printing its figures
make test       # the tests: signoff run on every configuration in signoff/, then signoff/pending
```

`.ci/run` installs what is missing from Debian's packages, checks for the tools and runs
`make test`. Each simulation's CPU time is printed from its ngspice log after the run.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: runs every bench at every corner and holds each figure to the specification |
| ngspice (with XSPICE d_cosim and the Icarus bridge) | transistor-level benches |
| Icarus Verilog | ctrl inside the benches through d_cosim |
| Verilator | lint of ctrl; the logic bench (not built yet) |
| KLayout, Magic, netgen | layout, DRC, extraction and LVS of mlrow (not built yet) |
| OpenROAD | the stock flow on ctrl (not built yet) |
| tclsh, make | netlist generators and the build |

The IHP SG13G2 kit is expected under `$PDK_ROOT/ihp-sg13g2`.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one leaf block a file; `core.tcl` types out `core.sp` (whole array) and `slice.sp` |
| `rtl/` | `ctrl.sv` |
| `benches/` | ngspice decks, `array_tb.sv` (pattern driver and checker), `harness.tcl`, block benches in `blocks/` |
| `signoff/` | configuration, locked limits copy, `pending` |
| `doc/` | design review table, design failures |
| `tests/` | `cases/`, `fixtures/`, `faults/` (deliberate-bug patches) |

## Open items

`signoff/pending` holds every open row with its reason; CI prints it after each run. In short:

- The whole-macro rows (function at typical and at every corner, entries correct, search delay,
  power): calibration failed in the one partial array run, and the array bench does not fit CI's
  time yet.
- The slice and ripple rows (matchline difference, ripple errors and cell flips, and the
  project's own slice rows on decisions, kickback and search-line skew): the slice is far over
  its CPU budget and is not in sign-off yet.
- The model, the logic bench in Icarus and Verilator, the reset test and the OpenROAD flow on
  ctrl, with their rows: not built yet.
- The drawn mlrow with its analog configuration and extracted bench, the datasheet, the layout,
  model and logic faults, the drift, slice Monte Carlo and replica-open runs, the corner
  crossings and the tests of the array bench's own measurements: not built yet.

CI on a clean clone took 515 s of wall time on 8 cores with the macro benches out of sign-off
(offset at 40 samples and dline, each at five corners, and the delay-line fault); its verdict is
SIGNOFF OPEN. With the array and slice benches in, the first CI run had reached about a third
of the array pattern after 50 minutes and was stopped.
