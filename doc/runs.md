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
