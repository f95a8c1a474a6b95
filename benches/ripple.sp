ottmatchline ripple: the slice under 100 mV peak-to-peak supply ripple with 1 ns edges
.param period=5n
* KLU, and node and current tolerances at 10 uV and 0.1 nA: on the slice this changed no figure
* by more than 0.3 % and, with the 300 ps step limit, saved 15 % of the run time.
* Relative tolerance 2e-3 (default 1e-3): the figures of a typical slice moved by 0.3 %
* (ml_diff), 0.2 mV (kicks) and 0.6 ps (skew), codes and decisions unchanged, and it took 18 %
* fewer Newton iterations (build/exp12, 2026-12-26); CI must end within two hours.
.options klu vntol=1e-5 abstol=1e-10 reltol=2e-3
.model ctrlsim d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/ripple_tb"]
.include $ROOT/spice/mlrow.sp
.include $ROOT/spice/mlrep.sp
.include $ROOT/spice/slice.sp
.include $ROOT/benches/slice_harness.inc

* SUPPLY RAMP AND RIPPLE
* The supply ramps from 0 to the trough and stays there through reset and calibration (the
* pattern starts at the falling edge after calibration, 91.5 ns, or 101.5 ns with two redone
* trials; with more, the last trials see the ripple), then the 5.25 ns ripple walks across every
* phase of the 5 ns clock during the 22 searches.
.param ripple_start={14n + 18*period}
.csparam supply={vdd}
Vdd_ramp vdd_trough 0 pwl(0 0 1n {vdd-0.05})
Vdd_src vdd_src vdd_trough pulse(0 0.1 {ripple_start} 1n 1n 1.625n 5.25n)

.save v(CLK)
.save v(fin)
.save v(xcore.xr0.xc0_q) v(xcore.xr0.xc1_q) v(xcore.xr0.xc2_q) v(xcore.xr0.xc3_q) v(xcore.xr0.xc4_q) v(xcore.xr0.xc5_q) v(xcore.xr0.xc6_q) v(xcore.xr0.xc7_q) v(xcore.xr0.xc8_q) v(xcore.xr0.xc9_q) v(xcore.xr0.xc10_q) v(xcore.xr0.xc11_q) v(xcore.xr0.xc12_q) v(xcore.xr0.xc13_q) v(xcore.xr0.xc14_q) v(xcore.xr0.xc15_q)
.save v(xcore.xr1.xc0_q) v(xcore.xr1.xc1_q) v(xcore.xr1.xc2_q) v(xcore.xr1.xc3_q) v(xcore.xr1.xc4_q) v(xcore.xr1.xc5_q) v(xcore.xr1.xc6_q) v(xcore.xr1.xc7_q) v(xcore.xr1.xc8_q) v(xcore.xr1.xc9_q) v(xcore.xr1.xc10_q) v(xcore.xr1.xc11_q) v(xcore.xr1.xc12_q) v(xcore.xr1.xc13_q) v(xcore.xr1.xc14_q) v(xcore.xr1.xc15_q)
.save v(xcore.xrep.xc0_q) v(xcore.xrep.xc1_q) v(xcore.xrep.xc2_q) v(xcore.xrep.xc3_q) v(xcore.xrep.xc4_q) v(xcore.xrep.xc5_q) v(xcore.xrep.xc6_q) v(xcore.xrep.xc7_q) v(xcore.xrep.xc8_q) v(xcore.xrep.xc9_q) v(xcore.xrep.xc10_q) v(xcore.xrep.xc11_q) v(xcore.xrep.xc12_q) v(xcore.xrep.xc13_q) v(xcore.xrep.xc14_q) v(xcore.xrep.xc15_q)
* reset until the edge at 14 ns, calibration 15 cycles (19 at most, with every trial redone), 26 operations,
* the check 2.5 cycles later
* Step at most 100 ps: with 300 ps ngspice stepped over the strobe delay line's comparator and
* the sense amplifiers' latches as they fired, and Newton ended in a NaN (doc/design-failures.md,
* "The delay line's comparator stopped ngspice"; the steps before the stops were 130 to 160 ps).
* The slice, whose mismatch samples stopped, keeps 40 ps; this deck has no mismatch.
.tran 20p {14n + 48*period} 0 100p

.control
* stop once the logic has printed its figures (fin rises 3 cycles after the last operation);
* the .tran end above holds the longest calibration. Not before the reset edge at 14 ns: fin's kit
* buffer can follow its supply early in the ramp (slow corner, mismatch sample 81 of make slice-mc
* stopped there, 2026-12-26), and both conditions must hold.
stop when time > 14n when v(fin) > 0.5
run
rusage time
let half = supply/2
let t_end = time[length(time)-1] - 1n

* STORED BITS AT THE END AGAINST THE WRITTEN WORDS
* rows 0 and 1 hold 0xA5C3 and 0x25C3, the replica 0x4000
let cell_flips = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let weight = 2^$bit
  let want0 = floor(42435/weight) - 2*floor(42435/(2*weight))
  let want1 = floor(9667/weight) - 2*floor(9667/(2*weight))
  let wantrep = floor(16384/weight) - 2*floor(16384/(2*weight))
  meas tran q0 find v(xcore.xr0.xc{$bit}_q) at=$&t_end
  meas tran q1 find v(xcore.xr1.xc{$bit}_q) at=$&t_end
  meas tran qrep find v(xcore.xrep.xc{$bit}_q) at=$&t_end
  let cell_flips = cell_flips + abs((q0 gt half) - want0) + abs((q1 gt half) - want1) + abs((qrep gt half) - wantrep)
end
print cell_flips
.endc
.end
