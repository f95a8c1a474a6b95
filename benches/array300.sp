ottmatchline array300: the array bench at 300 MHz
.param period=3.333n
* Gear and reltol=1e-4 come from the configuration. At 1.08 V the operating point of the whole
* macro fails without a shunt on every node.
.if (vdd < 1.1)
.options rshunt=1e12
.endif
.model ctrlsim d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/array_tb"]
.include $ROOT/spice/mlrow.sp
.include $ROOT/spice/mlrep.sp
.include $ROOT/spice/core.sp
.include $ROOT/benches/array_harness.inc
Vdd_src vdd_src 0 {vdd}
.csparam supply={vdd}

.save v(CLK) v(pwin) i(Vdd_src)
.tran 20p 350n 0 100p

.control
set wr_singlescale
run
rusage time
let half = supply/2
meas tran t_power_start when v(pwin)=half rise=1
meas tran t_power_end when v(pwin)=half fall=1
meas tran i_average avg i(Vdd_src) from=t_power_start to=t_power_end
let power_mw = -i_average*supply*1e3
print power_mw
.endc
.end
