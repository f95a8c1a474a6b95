ottmatchline row: the drawn row and replica with the periphery, calibration, one-bit mismatches at every position
.param period=5n
* Relative tolerance 2e-3 (default 1e-3): the figures of a typical slice moved by 0.3 %
* (ml_diff), 0.2 mV (kicks) and 0.6 ps (skew), codes and decisions unchanged, and it took 18 %
* fewer Newton iterations (build/exp12, 2026-12-26); CI must end within two hours.
.options klu vntol=1e-5 abstol=1e-10 reltol=2e-3
.model ctrlsim d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/row_tb"]
.include $ROOT/spice/mlrow.sp
.include $ROOT/spice/mlrep.sp
.include $ROOT/spice/slice.sp
.include $ROOT/spice/phase.sp
.include $ROOT/spice/dline.sp
.include $ROOT/spice/sldrv.sp
.include $ROOT/spice/wrdrv.sp
.include $ROOT/spice/wldrv.sp
.include $ROOT/spice/colload.sp
.include $ROOT/benches/slice_harness.inc

* SUPPLY RAMP FROM 0, AS AT POWER-UP
Vdd_src vdd_src 0 pwl(0 0 1n {vdd})
.csparam supply={vdd}

.save v(VREF) v(xcore.strobe) v(xcore.eval_s) v(xcore.sl0) v(xcore.slb0) v(MATCH0) v(MATCH1)
.save v(fin)
.save v(xcore.xr0.ml) v(xcore.xr1.ml) v(xcore.xrep.ml) v(REP_MATCH)
* reset until the edge at 14 ns, calibration 15 cycles (19 at most, with every trial redone), 48 operations,
* the check 2.5 cycles later
* Step at most 100 ps: with 300 ps ngspice stepped over the strobe delay line's comparator and
* the sense amplifiers' latches as they fired, and Newton ended in a NaN (doc/design-failures.md,
* "The delay line's comparator stopped ngspice"; the steps before the stops were 130 to 160 ps).
* The slice, whose mismatch samples stopped, keeps 40 ps; this deck has no mismatch.
.tran 20p {14n + 71*period} 0 100p

.control
* stop once the logic has printed its figures (fin rises 3 cycles after the last operation);
* the .tran end above holds the longest calibration. Not before the reset edge at 14 ns: fin's kit
* buffer can follow its supply early in the ramp (slow corner, mismatch sample 81 of make slice-mc
* stopped there, 2026-12-26), and both conditions must hold.
stop when time > 14n when v(fin) > 0.5
run
rusage time
.endc
.end
