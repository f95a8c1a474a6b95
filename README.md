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

RESULTS_TABLE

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
