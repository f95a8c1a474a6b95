* The array bench; array.sp and array300.sp set its clock period.
* KLU, and node and current tolerances at 10 uV and 0.1 nA: on the slice this changed no figure
* by more than 0.3 % and, with the 300 ps step limit, saved 15 % of the run time.
* Relative tolerance 2e-3 (default 1e-3): the figures of a typical slice moved by 0.3 %
* (ml_diff), 0.2 mV (kicks) and 0.6 ps (skew), codes and decisions unchanged, and it took 18 %
* fewer Newton iterations (build/exp12, 2026-12-26); CI must end within two hours.
.options klu vntol=1e-5 abstol=1e-10 reltol=2e-3
.model ctrlsim d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/array_tb"]
.include $ROOT/spice/mlrow.sp
.include $ROOT/spice/mlrep.sp
.include $ROOT/spice/core.sp
.include $ROOT/benches/array_harness.inc

* SUPPLY RAMP FROM 0, AS AT POWER-UP
* A start with every cell and latch at half supply resolves them all at once and stalls the
* time step; the ramp gives them the states that a chip finds.
Vdd_src vdd_src 0 pwl(0 0 1n {vdd})
.csparam supply={vdd}

* WAVEFORMS FOR THE PLOTS (doc/plots.py)
.save v(CLK) v(pwin) v(mark) i(Vdd_src) v(VREF) v(xcore.strobe) v(xcore.eval_s) v(xcore.eval_w) v(REP_MATCH)
.save v(fin)
.save i(Vi_rows) i(Vi_sldrv) i(Vi_wrdrv) i(Vi_wldrv) i(Vi_dline) i(Vi_phase) i(Vi_buf)
.save v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(xcore.xrep.ml)
.save v(xcore.sl15) v(xcore.sl14)
.save v(xcore.xr0.ml) v(xcore.xr1.ml) v(xcore.xr2.ml) v(xcore.xr3.ml) v(xcore.xr4.ml) v(xcore.xr5.ml) v(xcore.xr6.ml) v(xcore.xr7.ml)
.save v(xcore.xr8.ml) v(xcore.xr9.ml) v(xcore.xr10.ml) v(xcore.xr11.ml) v(xcore.xr12.ml) v(xcore.xr13.ml) v(xcore.xr14.ml) v(xcore.xr15.ml)
.save v(MATCH0) v(MATCH1) v(MATCH2) v(MATCH3) v(MATCH4) v(MATCH5) v(MATCH6) v(MATCH7)
.save v(MATCH8) v(MATCH9) v(MATCH10) v(MATCH11) v(MATCH12) v(MATCH13) v(MATCH14) v(MATCH15)
* reset until the edge at 14 ns, calibration 15 cycles (19 at most, with every trial redone), 71 operations,
* the check 2.5 cycles later
* Step at most 100 ps: with 300 ps ngspice stepped over the strobe delay line's comparator and
* the sense amplifiers' latches as they fired, and Newton ended in a NaN (doc/design-failures.md,
* "The delay line's comparator stopped ngspice"; the steps before the stops were 130 to 160 ps).
* The slice, whose mismatch samples stopped, keeps 40 ps; this deck has no mismatch.
.tran 20p {14n + 93*period} 0 100p

.control
set wr_singlescale
* stop once the logic has printed its figures (fin rises 3 cycles after the last operation);
* the .tran end above holds the longest calibration. Not before the reset edge at 14 ns: fin's kit
* buffer can follow its supply early in the ramp (slow corner, mismatch sample 81 of make slice-mc
* stopped there, 2026-12-26), and both conditions must hold.
stop when time > 14n when v(fin) > 0.5
run
rusage time
set filetype=binary
write waves.raw
let half = supply/2
meas tran t_power_start when v(pwin)=half rise=1
meas tran t_power_end when v(pwin)=half fall=1
meas tran i_average avg i(Vdd_src) from=t_power_start to=t_power_end
let power_mw = -i_average*supply*1e3
print power_mw
* BY SUPPLY GROUP: each ammeter's average over the same window; the parts must add up to the total
meas tran i_rows avg i(Vi_rows) from=t_power_start to=t_power_end
meas tran i_sldrv avg i(Vi_sldrv) from=t_power_start to=t_power_end
meas tran i_wrdrv avg i(Vi_wrdrv) from=t_power_start to=t_power_end
meas tran i_wldrv avg i(Vi_wldrv) from=t_power_start to=t_power_end
meas tran i_dline avg i(Vi_dline) from=t_power_start to=t_power_end
meas tran i_phase avg i(Vi_phase) from=t_power_start to=t_power_end
meas tran i_buf avg i(Vi_buf) from=t_power_start to=t_power_end
let power_rows_mw = i_rows*supply*1e3
let power_sldrv_mw = i_sldrv*supply*1e3
let power_wrdrv_mw = i_wrdrv*supply*1e3
let power_wldrv_mw = i_wldrv*supply*1e3
let power_dline_mw = i_dline*supply*1e3
let power_phase_mw = i_phase*supply*1e3
let power_buf_mw = i_buf*supply*1e3
let power_sum_mw = power_rows_mw + power_sldrv_mw + power_wrdrv_mw + power_wldrv_mw + power_dline_mw + power_phase_mw + power_buf_mw
let power_unsplit_mw = power_mw - power_sum_mw
print power_rows_mw power_sldrv_mw power_wrdrv_mw power_wldrv_mw power_dline_mw power_phase_mw power_buf_mw
print power_sum_mw power_unsplit_mw
.endc
