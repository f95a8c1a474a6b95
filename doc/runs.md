<!-- The records below the line are appended by the scripts in runs/ (make TARGET RECORD=1); the text above it is written by hand. -->
# Runs outside CI

Sweeps too long for CI are make targets (`runs/runs.mk`, included from the Makefile); their
configurations and scripts are in `runs/`. Each target prints its result; with `RECORD=1` its
script appends a dated record here naming the command, the commit, the corners, the figures and
pass or fail. Failures are recorded too. Every script exits non-zero when a run is missing, has
crashed or lacks a figure. `JOBS` (default 2) is the number of simulations at a time.

| Target | Design review | What runs | Passes when |
|---|---|---|---|
| `make crossings` | S4 | the slice (no mismatch) and the dline bench at the five crossing corners of `runs/crossings.toml`: ss 1.32 V VREF 0.76 V at 0 and 85 °C; ff 85 °C 1.08 V VREF 0.84 V; ss 0 °C 1.08 V with res and cap bcs; ff 85 °C 1.32 V with res and cap wcs | no cal_fail, search_errors = errors = 0, ml_diff_mv and t_search_ns within the ml_difference and search_delay rows, the delay line within its own two rows |
| `make drift` | S1, R7 | the slice calibrated at (1.08 V, 0 °C, VREF 0.84 V) and searched at (1.32 V, 85 °C, VREF 0.76 V) with the code forced and the same mismatch seed, and the reverse; `SAMPLES` (4) samples; `DRIFT_PROCESS` tt (ss, ff too) | every forced search decides right (search_errors = 0); ml_diff_mv reported |
| `make replica-open` | R8 | the slice at typical with the drain of bit 15's SL-and-not-D stack of the replica off ML, in copies under `build/runs/replica_open/` | cal_fail = 1, and the data rows searched right at the fallback code 15 |
| `make slice-mc` | R5 | the slice under mismatch at typical and slow, `SAMPLES` (100) a corner | every sample: no cal_fail, no search error, ml_diff_mv at least 150 mV |

The forced code of `make drift` comes from `array_tb.FORCE_CODE` (one Icarus binary a code,
`build/sim/drift_tb_CODE`); with it the calibration sequence runs at the forced code, so the
run's cal_fail is the replica's verdict on that code at that end, printed but not judged.
`signoff sim` gives sample k the seed k, so the search end runs the samples once for each code
that the calibration end found and takes sample k from the run with its own code.

Figures below come from the schematics unless a record says otherwise (each record quotes
`signoff sim` on the netlists it used).

---
## 2026-12-25 15:18 UTC: make replica-open (design review R8)

- Command: `signoff sim -j 2 --samples 0 --out build/runs/replica_open/sim runs/replica_open.toml replica_open --corner typical`
- Commit at the start: 5c5499d
- Corner(s): typical
- Netlists, as signoff sim said: Not a sign-off. Schematic of sg13g2_buf_8, sg13g2_buf_1, sg13g2_buf_2, phase, dline and 7 more; runs in build/runs/replica_open/sim/spec
- Verdict: **PASS**

- replica_open cal_fail = 1 PASS
- replica_open search_errors = 0 at code 15 PASS
- replica_open errors = 1 (array_tb counts cal_fail as one), ml_diff_mv = 1065.5, t_search_ns = 1.680

## 2026-12-25 15:40 UTC: make crossings (design review S4)

- Command: `signoff sim -j 2 --samples 0 --out build/runs/crossings runs/crossings.toml slice dline --corner x_ss_hv_cold,x_ss_hv_hot,x_ff_lv_hot,x_ss_cold_bcs,x_ff_hot_wcs`
- Commit at the start: 5c5499d with uncommitted changes (diff sha1 37479cbfa3) to doc/runs.md; at the end: 5c5499d with uncommitted changes (diff sha1 2dd71ca3e9) to doc/design_review.rst, doc/runs.md, signoff/pending (the tree changed during the runs)
- Corner(s): x_ss_hv_cold, x_ss_hv_hot, x_ff_lv_hot, x_ss_cold_bcs, x_ff_hot_wcs
- Netlists, as signoff sim said: Not a sign-off. Schematic of sg13g2_buf_8, sg13g2_buf_1, sg13g2_buf_2, phase, dline and 7 more; runs in build/runs/crossings/spec
- Verdict: **FAIL (x_ss_hv_cold, x_ss_hv_hot, x_ss_cold_bcs, x_ff_hot_wcs)**

| corner | where | cal_code | cal_fail | search_errors | errors | ml_diff_mv | t_search_ns | dline range ns | step ratio | result |
|---|---|---|---|---|---|---|---|---|---|---|
| x_ss_hv_cold | ss 1.32 V 0 C VREF 0.76 res/cap typ/typ | - | - | - | - | - | - | 0.218 to 0.833 | 1.24 | FAIL: run missing or incomplete |
| x_ss_hv_hot | ss 1.32 V 85 C VREF 0.76 res/cap typ/typ | 15 | 1 | 0 | 1 | 1201.7 | 1.892 | 0.246 to 1.041 | 1.26 | FAIL: cal_fail = 1 (code 15, saturated); search_errors = 0, errors = 1 |
| x_ff_lv_hot | ff 1.08 V 85 C VREF 0.84 res/cap typ/typ | 6 | 0 | 0 | 0 | 566.2 | 1.296 | 0.253 to 1.105 | 1.16 | PASS |
| x_ss_cold_bcs | ss 1.08 V 0 C VREF 0.84 res/cap bcs/bcs | - | - | - | - | - | - | 0.360 to 1.193 | 1.15 | FAIL: run missing or incomplete |
| x_ff_hot_wcs | ff 1.32 V 85 C VREF 0.76 res/cap wcs/wcs | 15 | 1 | 0 | 1 | 1191.5 | 1.410 | 0.177 to 0.802 | 1.16 | FAIL: cal_fail = 1 (code 15, saturated); search_errors = 0, errors = 1 |
- slice at x_ss_hv_cold: the log shows 'Timestep too small' (build/runs/crossings/spec/slice/x_ss_hv_cold/run.log)
- slice at x_ss_cold_bcs: the log shows 'Timestep too small' (build/runs/crossings/spec/slice/x_ss_cold_bcs/run.log)
- signoff sim exited with 1

## 2026-12-25 16:22 UTC: make drift (design review S1, R7)

- Command: `python3 runs/drift.py --samples 2 --process tt; signoff sim -j 2 --samples 2 --out build/runs/drift/tt/calibrate runs/drift.toml slice --corner drift_tt_cold_low,drift_tt_hot_high; signoff sim -j 2 --samples 2 --out build/runs/drift/tt/drift_tt_cold_low_to_drift_tt_hot_high_code7 -D force_code=7 runs/drift.toml drift --corner drift_tt_hot_high; signoff sim -j 2 --samples 2 --out build/runs/drift/tt/drift_tt_cold_low_to_drift_tt_hot_high_code8 -D force_code=8 runs/drift.toml drift --corner drift_tt_hot_high; signoff sim -j 2 --samples 2 --out build/runs/drift/tt/drift_tt_hot_high_to_drift_tt_cold_low_code15 -D force_code=15 runs/drift.toml drift --corner drift_tt_cold_low`
- Commit at the start: 5c5499d with uncommitted changes (diff sha1 b5f528da2c) to doc/design_review.rst, doc/runs.md, signoff/pending; at the end: 5c5499d with uncommitted changes (diff sha1 738774db6d) to README.md, doc/design-failures.md, doc/design_review.rst, doc/runs.md, runs/crossings.py, runs/runlib.py, runs/slice_mc.py, signoff/pending (the tree changed during the runs)
- Corner(s): drift_tt_cold_low, drift_tt_hot_high
- Netlists, as signoff sim said: Not a sign-off. Schematic of sg13g2_buf_8, sg13g2_buf_1, sg13g2_buf_2, phase, dline and 7 more; runs in build/runs/drift/tt/drift_tt_hot_high_to_drift_tt_cold_low_code15/spec
- Verdict: **PASS**

| process | calibrated at (A) | searched at (B) | sample | forced code | search_errors | B cal_fail | ml_diff_mv | t_search_ns | seed | result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | drift_tt_cold_low (cal_fail 0) | drift_tt_hot_high | 1 | 8 | 0 | 1 | 821.6 | 1.292 | 1 | PASS |
| tt | drift_tt_cold_low (cal_fail 0) | drift_tt_hot_high | 2 | 7 | 0 | 1 | 774.6 | 1.255 | 2 | PASS |
| tt | drift_tt_hot_high (cal_fail 1) | drift_tt_cold_low | 1 | 15 | 0 | 0 | 888.0 | 1.934 | 1 | PASS |
| tt | drift_tt_hot_high (cal_fail 0) | drift_tt_cold_low | 2 | 15 | 0 | 0 | 900.9 | 1.924 | 2 | PASS |

## 2026-12-25 16:38 UTC: make slice-mc SAMPLES=2 (design review R5)

- Command: `signoff sim -j 2 --samples 2 --out build/runs/slice_mc signoff/ottmatchline.toml slice --corner typical,slow`
- Commit at the start: 5c5499d with uncommitted changes (diff sha1 b1b698d630) to README.md, doc/design-failures.md, doc/design_review.rst, doc/runs.md, runs/crossings.py, runs/runlib.py, runs/slice_mc.py, signoff/pending; at the end: 5c5499d with uncommitted changes (diff sha1 e456b9d41c) to README.md, doc/design-failures.md, doc/design_review.rst, doc/runs.md, runs/crossings.py, runs/runlib.py, runs/slice_mc.py, signoff/pending (the tree changed during the runs)
- Corner(s): typical, slow
- Netlists, as signoff sim said: Not a sign-off. Schematic of sg13g2_buf_8, sg13g2_buf_1, sg13g2_buf_2, phase, dline and 7 more; runs in build/runs/slice_mc/spec
- Verdict: **PASS**

| corner | runs | least ml_diff_mv | search_errors | errors | cal_fail | cal_code | t_search_ns | result |
|---|---|---|---|---|---|---|---|---|
| typical | 2 of 2 | 827.9 (sample 2) | 0 | 0 | none | 10 to 12 | 1.444 to 1.517 | PASS |
| slow | 2 of 2 | 581.4 (sample 2) | 0 | 0 | none | 9 to 10 | 1.949 to 1.985 | PASS |
- ml_difference limit: at least 150 mV; the replica's own margin is not printed by benches/slice.sp.

## 2026-12-25 21:14 UTC: make replica-open (design review R8)

- Command: `signoff sim -j 1 --samples 0 --out build/runs/replica_open/sim runs/replica_open.toml replica_open --corner typical`
- Commit at the start: 4215eef
- Corner(s): typical
- Netlists, as signoff sim said: signoff sim printed no line naming the netlists it simulated
- Verdict: **FAIL**

- replica_open cal_fail = absent FAIL: replica_open at typical: no run log at build/runs/replica_open/sim/spec/replica_open/typical/run.log
- signoff sim exited with 2

## 2026-12-25 21:22 UTC: make replica-open (design review R8)

- Command: `signoff sim -j 1 --samples 0 --out build/runs/replica_open/sim runs/replica_open.toml replica_open --corner typical`
- Commit at the start: 4215eef with uncommitted changes (diff sha1 924b9f4c36) to doc/runs.md, runs/replica_open.py, runs/replica_open.toml
- Corner(s): typical
- Netlists, as signoff sim said: Not a sign-off. Schematic of sg13g2_buf_8, sg13g2_buf_1, sg13g2_buf_2, phase, dline and 7 more; runs in build/runs/replica_open/sim/spec
- Verdict: **PASS**

- replica_open cal_fail = 1 PASS
- replica_open search_errors = 0 at code 15 PASS
- replica_open errors = 1 (array_tb counts cal_fail as one), ml_diff_mv = 1188.8, t_search_ns = 2.059

## 2026-12-26 06:07 UTC: make crossings (design review S4)

- Command: `signoff sim -j 8 --samples 0 --out build/runs/crossings runs/crossings.toml slice dline --corner x_ss_hv_cold,x_ss_hv_hot,x_ff_lv_hot,x_ss_cold_bcs,x_ff_hot_wcs`
- Commit at the start: 22122d6
- Corner(s): x_ss_hv_cold, x_ss_hv_hot, x_ff_lv_hot, x_ss_cold_bcs, x_ff_hot_wcs
- Netlists, as signoff sim said: Not a sign-off. Schematic of sg13g2_buf_8, sg13g2_buf_1, sg13g2_buf_2, phase, dline and 4 more; runs in build/runs/crossings/spec
- Verdict: **FAIL (x_ss_hv_hot)**

| corner | where | cal_code | cal_fail | search_errors | errors | ml_diff_mv | t_search_ns | dline range ns | step ratio | result |
|---|---|---|---|---|---|---|---|---|---|---|
| x_ss_hv_cold | ss 1.32 V 0 C VREF 0.76 res/cap typ/typ | 11 | 0 | 0 | 0 | 1223.7 | 2.131 | 0.409 to 1.216 | 1.37 | PASS |
| x_ss_hv_hot | ss 1.32 V 85 C VREF 0.76 res/cap typ/typ | 10 | 0 | 0 | 0 | 1242.4 | 2.308 | 0.410 to 1.496 | 1.22 | FAIL: dline code 15 1.496 ns > 1.4 |
| x_ff_lv_hot | ff 1.08 V 85 C VREF 0.84 res/cap typ/typ | 7 | 0 | 0 | 0 | 591.7 | 1.576 | 0.278 to 1.035 | 1.35 | PASS |
| x_ss_cold_bcs | ss 1.08 V 0 C VREF 0.84 res/cap bcs/bcs | 10 | 0 | 0 | 0 | 626.0 | 2.426 | 0.414 to 1.229 | 1.29 | PASS |
| x_ff_hot_wcs | ff 1.32 V 85 C VREF 0.76 res/cap wcs/wcs | 9 | 0 | 0 | 0 | 1215.8 | 1.596 | 0.273 to 1.190 | 1.27 | PASS |
- signoff sim exited with 1

## 2026-12-26 15:18 UTC: make crossings (design review S4)

- Command: `signoff sim -j 5 --samples 0 --out build/runs/crossings runs/crossings.toml slice dline --corner x_ss_hv_cold,x_ss_hv_hot,x_ff_lv_hot,x_ss_cold_bcs,x_ff_hot_wcs`
- Commit at the start: 576e729
- Corner(s): x_ss_hv_cold, x_ss_hv_hot, x_ff_lv_hot, x_ss_cold_bcs, x_ff_hot_wcs
- Netlists, as signoff sim said: Not a sign-off. Schematic of sg13g2_buf_8, sg13g2_buf_1, sg13g2_buf_2, phase, dline and 4 more; runs in build/runs/crossings/spec
- Verdict: **FAIL (x_ss_hv_hot)**

| corner | where | cal_code | cal_fail | search_errors | errors | ml_diff_mv | t_search_ns | dline range ns | step ratio | result |
|---|---|---|---|---|---|---|---|---|---|---|
| x_ss_hv_cold | ss 1.32 V 0 C VREF 0.76 res/cap typ/typ | 12 | 0 | 0 | 0 | 1270.9 | 2.355 | 0.516 to 1.348 | 1.26 | PASS |
| x_ss_hv_hot | ss 1.32 V 85 C VREF 0.76 res/cap typ/typ | 11 | 0 | 0 | 0 | 1291.9 | 2.525 | - | - | FAIL: dline: 2 measures failed |
| x_ff_lv_hot | ff 1.08 V 85 C VREF 0.84 res/cap typ/typ | 7 | 0 | 0 | 0 | 601.0 | 1.663 | 0.365 to 1.034 | 1.48 | PASS |
| x_ss_cold_bcs | ss 1.08 V 0 C VREF 0.84 res/cap bcs/bcs | 10 | 0 | 0 | 0 | 625.8 | 2.500 | 0.515 to 1.304 | 1.35 | PASS |
| x_ff_hot_wcs | ff 1.32 V 85 C VREF 0.76 res/cap wcs/wcs | 9 | 0 | 0 | 0 | 1246.6 | 1.748 | 0.384 to 1.287 | 1.29 | PASS |
- signoff sim exited with 1
- x_ss_hv_hot, read from its dline run.log: code 15 takes 1.646 ns (1.648 from rest), so OUT was still at 0.679 V when the bench's window for a high OUT opens (2.3 ns, 1.8 ns after IN), and the bench printed meas_failures = 2 instead of the step ratio and range; codes 0 to 14 take 0.546 to 1.569 ns. The slice there calibrated to code 11 (1.353 ns).

## 2026-12-26 16:05 UTC: make drift (design review S1, R7)

- Command: `python3 runs/drift.py --samples 2 --process ff; signoff sim -j 4 --samples 2 --out build/runs/drift/ff/calibrate runs/drift.toml slice --corner drift_ff_cold_low,drift_ff_hot_high; signoff sim -j 4 --samples 2 --out build/runs/drift/ff/drift_ff_cold_low_to_drift_ff_hot_high_code6 -D force_code=6 runs/drift.toml drift --corner drift_ff_hot_high; signoff sim -j 4 --samples 2 --out build/runs/drift/ff/drift_ff_cold_low_to_drift_ff_hot_high_code7 -D force_code=7 runs/drift.toml drift --corner drift_ff_hot_high; signoff sim -j 4 --samples 2 --out build/runs/drift/ff/drift_ff_hot_high_to_drift_ff_cold_low_code8 -D force_code=8 runs/drift.toml drift --corner drift_ff_cold_low`
- Commit at the start: 576e729 with uncommitted changes (diff sha1 cc6344c3d9) to doc/design-failures.md, doc/design_review.rst, doc/runs.md, signoff/pending; at the end: 576e729 with uncommitted changes (diff sha1 77b8339de9) to benches/array.inc, doc/design-failures.md, doc/design_review.rst, doc/plots.py, doc/runs.md, signoff/pending (the tree changed during the runs)
- Corner(s): drift_ff_cold_low, drift_ff_hot_high
- Netlists, as signoff sim said: Not a sign-off. Schematic of sg13g2_buf_8, sg13g2_buf_1, sg13g2_buf_2, phase, dline and 4 more; runs in build/runs/drift/ff/drift_ff_hot_high_to_drift_ff_cold_low_code8/spec
- Verdict: **PASS**

| process | calibrated at (A) | searched at (B) | sample | forced code | search_errors | B cal_fail | ml_diff_mv | t_search_ns | seed | result |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | drift_ff_cold_low (cal_fail 0) | drift_ff_hot_high | 1 | 7 | 0 | 0 | 1168.7 | 1.647 | 1 | PASS |
| ff | drift_ff_cold_low (cal_fail 0) | drift_ff_hot_high | 2 | 6 | 0 | 1 | 1143.7 | 1.560 | 2 | PASS |
| ff | drift_ff_hot_high (cal_fail 0) | drift_ff_cold_low | 1 | 8 | 0 | 0 | 589.8 | 1.613 | 1 | PASS |
| ff | drift_ff_hot_high (cal_fail 0) | drift_ff_cold_low | 2 | 8 | 0 | 0 | 637.4 | 1.610 | 2 | PASS |

## 2026-12-26 16:24 UTC: make drift (design review S1, R7)

- Command: `python3 runs/drift.py --samples 2 --process ss,ff; signoff sim -j 7 --samples 2 --out build/runs/drift/ss/calibrate runs/drift.toml slice --corner drift_ss_cold_low,drift_ss_hot_high; signoff sim -j 7 --samples 2 --out build/runs/drift/ss/drift_ss_cold_low_to_drift_ss_hot_high_code9 -D force_code=9 runs/drift.toml drift --corner drift_ss_hot_high; signoff sim -j 7 --samples 2 --out build/runs/drift/ss/drift_ss_cold_low_to_drift_ss_hot_high_code10 -D force_code=10 runs/drift.toml drift --corner drift_ss_hot_high; signoff sim -j 7 --samples 2 --out build/runs/drift/ss/drift_ss_hot_high_to_drift_ss_cold_low_code10 -D force_code=10 runs/drift.toml drift --corner drift_ss_cold_low; signoff sim -j 7 --samples 2 --out build/runs/drift/ss/drift_ss_hot_high_to_drift_ss_cold_low_code11 -D force_code=11 runs/drift.toml drift --corner drift_ss_cold_low; signoff sim -j 7 --samples 2 --out build/runs/drift/ff/calibrate runs/drift.toml slice --corner drift_ff_cold_low,drift_ff_hot_high; signoff sim -j 7 --samples 2 --out build/runs/drift/ff/drift_ff_cold_low_to_drift_ff_hot_high_code6 -D force_code=6 runs/drift.toml drift --corner drift_ff_hot_high; signoff sim -j 7 --samples 2 --out build/runs/drift/ff/drift_ff_cold_low_to_drift_ff_hot_high_code7 -D force_code=7 runs/drift.toml drift --corner drift_ff_hot_high; signoff sim -j 7 --samples 2 --out build/runs/drift/ff/drift_ff_hot_high_to_drift_ff_cold_low_code8 -D force_code=8 runs/drift.toml drift --corner drift_ff_cold_low`
- Commit at the start: 576e729 with uncommitted changes (diff sha1 aee0b34043) to doc/runs.md; at the end: 840b92a (the tree changed during the runs)
- Corner(s): drift_ss_cold_low, drift_ss_hot_high, drift_ff_cold_low, drift_ff_hot_high
- Netlists, as signoff sim said: Not a sign-off. Schematic of sg13g2_buf_8, sg13g2_buf_1, sg13g2_buf_2, phase, dline and 4 more; runs in build/runs/drift/ff/drift_ff_hot_high_to_drift_ff_cold_low_code8/spec
- Verdict: **PASS**

| process | calibrated at (A) | searched at (B) | sample | forced code | search_errors | B cal_fail | ml_diff_mv | t_search_ns | seed | result |
|---|---|---|---|---|---|---|---|---|---|---|
| ss | drift_ss_cold_low (cal_fail 0) | drift_ss_hot_high | 1 | 10 | 0 | 0 | 1255.7 | 2.507 | 1 | PASS |
| ss | drift_ss_cold_low (cal_fail 0) | drift_ss_hot_high | 2 | 9 | 0 | 1 | 1250.8 | 2.419 | 2 | PASS |
| ss | drift_ss_hot_high (cal_fail 0) | drift_ss_cold_low | 1 | 10 | 0 | 0 | 576.8 | 2.574 | 1 | PASS |
| ss | drift_ss_hot_high (cal_fail 0) | drift_ss_cold_low | 2 | 11 | 0 | 0 | 680.5 | 2.597 | 2 | PASS |
| ff | drift_ff_cold_low (cal_fail 0) | drift_ff_hot_high | 1 | 7 | 0 | 0 | 1168.7 | 1.647 | 1 | PASS |
| ff | drift_ff_cold_low (cal_fail 0) | drift_ff_hot_high | 2 | 6 | 0 | 1 | 1143.7 | 1.560 | 2 | PASS |
| ff | drift_ff_hot_high (cal_fail 0) | drift_ff_cold_low | 1 | 8 | 0 | 0 | 589.8 | 1.613 | 1 | PASS |
| ff | drift_ff_hot_high (cal_fail 0) | drift_ff_cold_low | 2 | 8 | 0 | 0 | 637.4 | 1.610 | 2 | PASS |

## 2026-12-26 22:44 UTC: make slice-mc SAMPLES=100 (design review R5)

- Command: `signoff sim -j 7 --samples 100 --out build/runs/slice_mc signoff/ottmatchline.toml slice --corner typical,slow`
- Commit at the start: d69e265
- Corner(s): typical, slow
- Netlists, as signoff sim said: Not a sign-off. Schematic of sg13g2_buf_8, sg13g2_buf_1, sg13g2_buf_2, phase, dline and 4 more; runs in build/runs/slice_mc/spec
- Verdict: **FAIL (slow)**

| corner | runs | least ml_diff_mv | search_errors | errors | cal_fail | cal_code | t_search_ns | result |
|---|---|---|---|---|---|---|---|---|
| typical | 100 of 100 | 829.4 (sample 24) | 0 | 0 | none | 8 to 10 | 1.842 to 1.985 | PASS |
| slow | 99 of 100 | 494.6 (sample 97) | 0 | 0 | none | 8 to 12 | 2.430 to 2.645 | FAIL |
- ml_difference limit: at least 150 mV; the replica's own margin is not printed by benches/slice.sp.
- signoff sim exited with 1
- values.csv has no ml_difference for typical sample 1
- values.csv has no ml_difference for typical sample 2
- values.csv has no ml_difference for typical sample 3
- values.csv has no ml_difference for typical sample 4
- values.csv has no ml_difference for typical sample 5
- values.csv has no ml_difference for typical sample 6
- values.csv has no ml_difference for typical sample 7
- values.csv has no ml_difference for typical sample 8
- values.csv has no ml_difference for typical sample 9
- values.csv has no ml_difference for typical sample 10
- values.csv has no ml_difference for typical sample 11
- values.csv has no ml_difference for typical sample 12
- values.csv has no ml_difference for typical sample 13
- values.csv has no ml_difference for typical sample 14
- values.csv has no ml_difference for typical sample 15
- values.csv has no ml_difference for typical sample 16
- values.csv has no ml_difference for typical sample 17
- values.csv has no ml_difference for typical sample 18
- values.csv has no ml_difference for typical sample 19
- values.csv has no ml_difference for typical sample 20
- values.csv has no ml_difference for typical sample 21
- values.csv has no ml_difference for typical sample 22
- values.csv has no ml_difference for typical sample 23
- values.csv has no ml_difference for typical sample 24
- values.csv has no ml_difference for typical sample 25
- values.csv has no ml_difference for typical sample 26
- values.csv has no ml_difference for typical sample 27
- values.csv has no ml_difference for typical sample 28
- values.csv has no ml_difference for typical sample 29
- values.csv has no ml_difference for typical sample 30
- values.csv has no ml_difference for typical sample 31
- values.csv has no ml_difference for typical sample 32
- values.csv has no ml_difference for typical sample 33
- values.csv has no ml_difference for typical sample 34
- values.csv has no ml_difference for typical sample 35
- values.csv has no ml_difference for typical sample 36
- values.csv has no ml_difference for typical sample 37
- values.csv has no ml_difference for typical sample 38
- values.csv has no ml_difference for typical sample 39
- values.csv has no ml_difference for typical sample 40
- values.csv has no ml_difference for typical sample 41
- values.csv has no ml_difference for typical sample 42
- values.csv has no ml_difference for typical sample 43
- values.csv has no ml_difference for typical sample 44
- values.csv has no ml_difference for typical sample 45
- values.csv has no ml_difference for typical sample 46
- values.csv has no ml_difference for typical sample 47
- values.csv has no ml_difference for typical sample 48
- values.csv has no ml_difference for typical sample 49
- values.csv has no ml_difference for typical sample 50
- values.csv has no ml_difference for typical sample 51
- values.csv has no ml_difference for typical sample 52
- values.csv has no ml_difference for typical sample 53
- values.csv has no ml_difference for typical sample 54
- values.csv has no ml_difference for typical sample 55
- values.csv has no ml_difference for typical sample 56
- values.csv has no ml_difference for typical sample 57
- values.csv has no ml_difference for typical sample 58
- values.csv has no ml_difference for typical sample 59
- values.csv has no ml_difference for typical sample 60
- values.csv has no ml_difference for typical sample 61
- values.csv has no ml_difference for typical sample 62
- values.csv has no ml_difference for typical sample 63
- values.csv has no ml_difference for typical sample 64
- values.csv has no ml_difference for typical sample 65
- values.csv has no ml_difference for typical sample 66
- values.csv has no ml_difference for typical sample 67
- values.csv has no ml_difference for typical sample 68
- values.csv has no ml_difference for typical sample 69
- values.csv has no ml_difference for typical sample 70
- values.csv has no ml_difference for typical sample 71
- values.csv has no ml_difference for typical sample 72
- values.csv has no ml_difference for typical sample 73
- values.csv has no ml_difference for typical sample 74
- values.csv has no ml_difference for typical sample 75
- values.csv has no ml_difference for typical sample 76
- values.csv has no ml_difference for typical sample 77
- values.csv has no ml_difference for typical sample 78
- values.csv has no ml_difference for typical sample 79
- values.csv has no ml_difference for typical sample 80
- values.csv has no ml_difference for typical sample 81
- values.csv has no ml_difference for typical sample 82
- values.csv has no ml_difference for typical sample 83
- values.csv has no ml_difference for typical sample 84
- values.csv has no ml_difference for typical sample 85
- values.csv has no ml_difference for typical sample 86
- values.csv has no ml_difference for typical sample 87
- values.csv has no ml_difference for typical sample 88
- values.csv has no ml_difference for typical sample 89
- values.csv has no ml_difference for typical sample 90
- values.csv has no ml_difference for typical sample 91
- values.csv has no ml_difference for typical sample 92
- values.csv has no ml_difference for typical sample 93
- values.csv has no ml_difference for typical sample 94
- values.csv has no ml_difference for typical sample 95
- values.csv has no ml_difference for typical sample 96
- values.csv has no ml_difference for typical sample 97
- values.csv has no ml_difference for typical sample 98
- values.csv has no ml_difference for typical sample 99
- values.csv has no ml_difference for typical sample 100
- values.csv has no ml_difference for slow sample 1
- values.csv has no ml_difference for slow sample 2
- values.csv has no ml_difference for slow sample 3
- values.csv has no ml_difference for slow sample 4
- values.csv has no ml_difference for slow sample 5
- values.csv has no ml_difference for slow sample 6
- values.csv has no ml_difference for slow sample 7
- values.csv has no ml_difference for slow sample 8
- values.csv has no ml_difference for slow sample 9
- values.csv has no ml_difference for slow sample 10
- values.csv has no ml_difference for slow sample 11
- values.csv has no ml_difference for slow sample 12
- values.csv has no ml_difference for slow sample 13
- values.csv has no ml_difference for slow sample 14
- values.csv has no ml_difference for slow sample 15
- values.csv has no ml_difference for slow sample 16
- values.csv has no ml_difference for slow sample 17
- values.csv has no ml_difference for slow sample 18
- values.csv has no ml_difference for slow sample 19
- values.csv has no ml_difference for slow sample 20
- values.csv has no ml_difference for slow sample 21
- values.csv has no ml_difference for slow sample 22
- values.csv has no ml_difference for slow sample 23
- values.csv has no ml_difference for slow sample 24
- values.csv has no ml_difference for slow sample 25
- values.csv has no ml_difference for slow sample 26
- values.csv has no ml_difference for slow sample 27
- values.csv has no ml_difference for slow sample 28
- values.csv has no ml_difference for slow sample 29
- values.csv has no ml_difference for slow sample 30
- values.csv has no ml_difference for slow sample 31
- values.csv has no ml_difference for slow sample 32
- values.csv has no ml_difference for slow sample 33
- values.csv has no ml_difference for slow sample 34
- values.csv has no ml_difference for slow sample 35
- values.csv has no ml_difference for slow sample 36
- values.csv has no ml_difference for slow sample 37
- values.csv has no ml_difference for slow sample 38
- values.csv has no ml_difference for slow sample 39
- values.csv has no ml_difference for slow sample 40
- values.csv has no ml_difference for slow sample 41
- values.csv has no ml_difference for slow sample 42
- values.csv has no ml_difference for slow sample 43
- values.csv has no ml_difference for slow sample 44
- values.csv has no ml_difference for slow sample 45
- values.csv has no ml_difference for slow sample 46
- values.csv has no ml_difference for slow sample 47
- values.csv has no ml_difference for slow sample 48
- values.csv has no ml_difference for slow sample 49
- values.csv has no ml_difference for slow sample 50
- values.csv has no ml_difference for slow sample 51
- values.csv has no ml_difference for slow sample 52
- values.csv has no ml_difference for slow sample 53
- values.csv has no ml_difference for slow sample 54
- values.csv has no ml_difference for slow sample 55
- values.csv has no ml_difference for slow sample 56
- values.csv has no ml_difference for slow sample 57
- values.csv has no ml_difference for slow sample 58
- values.csv has no ml_difference for slow sample 59
- values.csv has no ml_difference for slow sample 60
- values.csv has no ml_difference for slow sample 61
- values.csv has no ml_difference for slow sample 62
- values.csv has no ml_difference for slow sample 63
- values.csv has no ml_difference for slow sample 64
- values.csv has no ml_difference for slow sample 65
- values.csv has no ml_difference for slow sample 66
- values.csv has no ml_difference for slow sample 67
- values.csv has no ml_difference for slow sample 68
- values.csv has no ml_difference for slow sample 69
- values.csv has no ml_difference for slow sample 70
- values.csv has no ml_difference for slow sample 71
- values.csv has no ml_difference for slow sample 72
- values.csv has no ml_difference for slow sample 73
- values.csv has no ml_difference for slow sample 74
- values.csv has no ml_difference for slow sample 75
- values.csv has no ml_difference for slow sample 76
- values.csv has no ml_difference for slow sample 77
- values.csv has no ml_difference for slow sample 78
- values.csv has no ml_difference for slow sample 79
- values.csv has no ml_difference for slow sample 80
- slice at slow sample 81: figure(s) absent: cal_code, cal_fail, search_errors, errors, ml_diff_mv, t_search_ns (build/runs/slice_mc/spec/slice/slow_sample_81/run.log)
- values.csv has no ml_difference for slow sample 82
- values.csv has no ml_difference for slow sample 83
- values.csv has no ml_difference for slow sample 84
- values.csv has no ml_difference for slow sample 85
- values.csv has no ml_difference for slow sample 86
- values.csv has no ml_difference for slow sample 87
- values.csv has no ml_difference for slow sample 88
- values.csv has no ml_difference for slow sample 89
- values.csv has no ml_difference for slow sample 90
- values.csv has no ml_difference for slow sample 91
- values.csv has no ml_difference for slow sample 92
- values.csv has no ml_difference for slow sample 93
- values.csv has no ml_difference for slow sample 94
- values.csv has no ml_difference for slow sample 95
- values.csv has no ml_difference for slow sample 96
- values.csv has no ml_difference for slow sample 97
- values.csv has no ml_difference for slow sample 98
- values.csv has no ml_difference for slow sample 99
- values.csv has no ml_difference for slow sample 100

- Note on this record: slow sample 81 stopped at the start of its run, as the deck's `stop when
  v(fin) > 0.5` was met while fin's kit buffer followed its supply in the ramp (a slow, cold
  buffer whose first stage lags), so it printed no figure; and since one slow run gave no value,
  signoff listed no per-sample ml_difference for slow, which the script's cross-check reports
  for every slow sample (the figures in the table are read from each run's log). Sample 81 was
  run again alone from its own deck with the stop condition of commit fbcd8dd (`stop when time >
  14n when v(fin) > 0.5`), 2026-12-26: code 11, cal_fail 0, 0 search errors, ml_diff_mv 626.2,
  t_search_ns 2.574, sl_skew_ps 7.2. The slow corner's least ml_diff over the 100 samples is
  then 494.6 mV (sample 97), with no search error.
- Own rows read from the same logs (not judged by the script): SL-to-SLB skew at most 19.1 ps at
  typical and 30.7 ps at slow (sample 98 at both; 30.7, 23.9 and 20.3 ps are over the own 20 ps),
  vref_kick at most 4.03 and 4.25 mV, ml_kick at most 23.4 and 23.8 mV, calibration 15 to 17
  cycles.
