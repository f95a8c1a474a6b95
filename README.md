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
| array errors (calibration, writes, pattern, random keys) | 0 | ARRAY_ERRORS | `array`, ARRAY_CORNERS, schematic |
| search errors after calibration | 0 | ARRAY_SEARCH_ERRORS | `array`, ARRAY_CORNERS, schematic |
| clock to slowest match output | <= 3 ns | ARRAY_T_SEARCH | `array`, ARRAY_CORNERS, schematic |
| supply power, 200 MHz, random keys | <= 1 mW | ARRAY_POWER | `array`, typical, schematic |
| calibrated delay code | 3 to 12 (design target) | ARRAY_CAL_CODE | `array`, ARRAY_CORNERS, schematic |
| sense-amplifier offset sigma, 40 samples | <= 15 mV | 11.1 (typical), 13.1 (slow), OFFSET_OTHERS | `offset`, schematic |
| delay-line step ratio, max/min | <= 1.5 | 1.19 (typical), 1.15 (slow), 1.17 (fast), 1.16 (sf), 1.18 (fs) | `dline`, schematic |
| delay-line code 15 | <= 1.4 ns | 0.94 (typical), 1.19 (slow), 0.81 (fast), 1.16 (sf), 0.90 (fs) | `dline`, schematic |
| matchline difference at the strobe, under mismatch | >= 150 mV | not measured: the slice bench is not in sign-off yet | `slice` |
| search errors and cell flips under 100 mV ripple | 0 | not measured: the ripple bench is not in sign-off yet | `ripple` |
| model against transistors, search delay | <= 15 % | not built yet | `model` |

The array bench takes its time reference from the clock source ahead of the bench's clock
buffer, and reads a falling match output at 30 % and a rising one at 70 % of the supply, so
its delay figure is slightly pessimistic.

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. The current verdict is
SIGNOFF OPEN while the items of `signoff/pending` stand.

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

These are the rows of `signoff/pending`; CI prints the file after every run.

PENDING_LIST
