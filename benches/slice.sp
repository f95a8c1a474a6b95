ottmatchline slice: replica and two data rows, calibration, then both bit-15 mismatch polarities
.param period=5n
* KLU, and node and current tolerances at 10 uV and 0.1 nA: on the slice this changed no figure
* by more than 0.3 % and, with the 300 ps step limit, saved 15 % of the run time.
* Relative tolerance 2e-3 (default 1e-3): the figures of a typical slice moved by 0.3 %
* (ml_diff), 0.2 mV (kicks) and 0.6 ps (skew), codes and decisions unchanged, and it took 18 %
* fewer Newton iterations (build/exp12, 2026-12-26); CI must end within two hours.
.options klu vntol=1e-5 abstol=1e-10 reltol=2e-3
.model ctrlsim d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/slice_tb"]
.include $ROOT/spice/mlrow.sp
.include $ROOT/spice/mlrep.sp
.include $ROOT/spice/slice.sp
.include $ROOT/benches/slice_harness.inc

* SUPPLY RAMP FROM 0, AS AT POWER-UP
Vdd_src vdd_src 0 pwl(0 0 1n {vdd})
.csparam supply={vdd}

.save v(mark) v(VREF) v(xcore.strobe) v(xcore.eval_s) v(xcore.sl15) v(xcore.slb15)
.save v(fin)
.save v(xcore.xr0.ml) v(xcore.xr1.ml)
* reset until the edge at 14 ns, calibration 15 cycles (19 at most, with every trial redone), 6 operations,
* the check 2.5 cycles later
* Step at most 40 ps: with 300 ps ngspice stepped over the strobe delay line's comparator and
* the sense amplifiers' latches as they fired, and Newton ended in a NaN (doc/design-failures.md,
* "The delay line's comparator stopped ngspice"). The array's 100 ps ran two mismatch samples at
* typical and fs through (2026-12-26), but calibrated fs sample 2 to code 10 where 40 ps gives 9
* and moved ml_diff by up to 1.3 %, so 40 ps stays.
.tran 20p {14n + 28*period} 0 40p

.control
* stop once the logic has printed its figures (fin rises 3 cycles after the last operation);
* the .tran end above holds the longest calibration. Not before the reset edge at 14 ns: fin's kit
* buffer can follow its supply early in the ramp (slow corner, mismatch sample 81 of make slice-mc
* stopped there, 2026-12-26), and both conditions must hold.
stop when time > 14n when v(fin) > 0.5
run
rusage time
let half = supply/2

* STROBES OF THE MARKED PAIR
* Search 1 is a full match of row 0 and a bit-15 mismatch of row 1 (SL and /D); search 2 the reverse (SLB and D).
meas tran t_mark when v(mark)=half rise=1
meas tran t_strobe1 when v(xcore.strobe)=half rise=1 from=t_mark
meas tran t_strobe2 when v(xcore.strobe)=half rise=2 from=t_mark
meas tran ml_full1 find v(xcore.xr0.ml) at=t_strobe1
meas tran ml_miss1 find v(xcore.xr1.ml) at=t_strobe1
meas tran ml_full2 find v(xcore.xr1.ml) at=t_strobe2
meas tran ml_miss2 find v(xcore.xr0.ml) at=t_strobe2
let ml_diff1 = ml_full1 - ml_miss1
let ml_diff2 = ml_full2 - ml_miss2
let ml_diff_mv = 1e3*(ml_diff1 lt ml_diff2 ? ml_diff1 : ml_diff2)
print ml_diff_mv

* KICKBACK ACROSS THE FIRST STROBE
let t_before = t_strobe1 - 100p
let t_after = t_strobe1 + 500p
meas tran vref_high max v(VREF) from=$&t_before to=$&t_after
meas tran vref_low min v(VREF) from=$&t_before to=$&t_after
let vref_kick_mv = 1e3*(vref_high - vref_low)
print vref_kick_mv
let t_just_before = t_strobe1 - 20p
let t_settled = t_strobe1 + 300p
meas tran ml_before find v(xcore.xr0.ml) at=$&t_just_before
meas tran ml_low min v(xcore.xr0.ml) from=t_strobe1 to=$&t_settled
let ml_kick_mv = 1e3*(ml_before - ml_low)
print ml_kick_mv

* SEARCH-LINE SKEW: SL15 RISES IN SEARCH 1, SLB15 IN SEARCH 2
meas tran t_eval1 when v(xcore.eval_s)=half rise=1 from=t_mark
meas tran t_eval2 when v(xcore.eval_s)=half rise=2 from=t_mark
meas tran t_sl when v(xcore.sl15)=half rise=1 from=t_mark
meas tran t_slb when v(xcore.slb15)=half rise=1 from=t_mark
let skew = (t_sl - t_eval1) - (t_slb - t_eval2)
* to 0.1 ps, the resolution of the crossing times
let sl_skew_ps = floor(1e13*abs(skew) + 0.5)/10
print sl_skew_ps
.endc
.end
