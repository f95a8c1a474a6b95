* mlsa dynamic threshold: a data row and the replica falling through one mismatching bit, strobe swept
.param tstr_row=2n tstr_rep=2n
.include $ROOT/spice/mlrow.sp
.include $ROOT/spice/mlrep.sp

* SUPPLY
Vdd vdd 0 {vdd}

* PRECHARGE RELEASED AT 1 NS, SEARCH LINE 15 RISES AT 1.2 NS, EACH THROUGH KIT BUFFERS
Vpre preb_in 0 pwl(0 0 1n 0 1.05n {vdd})
Xbpre pre_b preb_in vdd 0 sg13g2_buf_2
Vsl sl_in 0 pwl(0 0 1.2n 0 1.25n {vdd})
Xbsl sl15 sl_in vdd 0 sg13g2_buf_2

* STROBES: ONE A ROW, DELAY SWEPT BY THE SEARCH BELOW
Vstr_row srow_in 0 pwl(0 0 {tstr_row} 0 {tstr_row+30p} {vdd})
Xbstr_row strobe_row srow_in vdd 0 sg13g2_buf_4
Vstr_rep srep_in 0 pwl(0 0 {tstr_rep} 0 {tstr_rep+30p} {vdd})
Xbstr_rep strobe_rep srep_in vdd 0 sg13g2_buf_4

* VREF: 2 KOHM KIT RESISTOR, 4 PF KIT MIM
Vref vrefsrc 0 {vref}
Xrref vrefsrc vref 0 rppd w=1u l=7.5u
Xcref vref 0 cap_cmim w=51.6u l=51.6u

* ROWS: WORD LINE LOW, BIT LINES AT VDD, ONLY SL15 DRIVEN
* Bit 15 holds 0 in both rows, so SL15 and /D pull the matchline down through one stack: a full
* stack in the data row, a half-current stack in the replica.
Xrow 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ sl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pre_b strobe_row vref match_row vdd 0 mlrow
Xrep 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ sl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pre_b strobe_rep vref match_rep vdd 0 mlrep
.ic v(xrow.xc15_q)=0 v(xrow.xc15_qb)={vdd} v(xrep.xc15_q)=0 v(xrep.xc15_qb)={vdd}

* LOADS: KIT BUFFER INPUTS, AS THE PERIPHERY'S
Xlrow lrow match_row vdd 0 sg13g2_buf_1
Xlrep lrep match_rep vdd 0 sg13g2_buf_1

.save v(vdd) v(xrow.ml) v(xrep.ml) v(vref) v(strobe_row) v(strobe_rep) v(match_row) v(match_rep) v(sl15)
.tran 5p 5.5n

.control
* SEARCH: THE EARLIEST STROBE THAT READS MISMATCH, 12 HALVINGS OF 1.25 TO 5 NS
let lo_row = 1.25e-9
let hi_row = 4.5e-9
let lo_rep = 1.25e-9
let hi_rep = 4.5e-9
let step = 0
while step < 12
  let mid_row = (lo_row + hi_row)/2
  let mid_rep = (lo_rep + hi_rep)/2
  alterparam tstr_row = $&mid_row
  alterparam tstr_rep = $&mid_rep
  reset
  run
  meas tran vddv find v(vdd) at=5n
  meas tran m_row find v(match_row) at=5.4n
  meas tran m_rep find v(match_rep) at=5.4n
  let miss_row = m_row lt vddv/2
  let miss_rep = m_rep lt vddv/2
  set row_missed = $&miss_row
  set rep_missed = $&miss_rep
  destroy all
  setplot const
  if $row_missed
    let hi_row = mid_row
  else
    let lo_row = mid_row
  end
  if $rep_missed
    let hi_rep = mid_rep
  else
    let lo_rep = mid_rep
  end
  let step = step + 1
end

* THE MATCHLINE AGAINST VREF AT THE FIRST MISMATCHING STROBE
alterparam tstr_row = $&hi_row
alterparam tstr_rep = $&hi_rep
reset
run
rusage time
meas tran vddv find v(vdd) at=5n
let half = vddv/2
meas tran ts_row when v(strobe_row)=half rise=1
meas tran ts_rep when v(strobe_rep)=half rise=1
meas tran ml_row find v(xrow.ml) at=$&ts_row
meas tran ml_rep find v(xrep.ml) at=$&ts_rep
meas tran vref_row find v(vref) at=$&ts_row
meas tran vref_rep find v(vref) at=$&ts_rep
meas tran m_row find v(match_row) at=5.4n
meas tran m_rep find v(match_rep) at=5.4n
* SLOPES OVER THE 20 PS BEFORE EACH STROBE
let tb_row = ts_row - 20e-12
let tb_rep = ts_rep - 20e-12
meas tran ml_row_b find v(xrow.ml) at=$&tb_row
meas tran ml_rep_b find v(xrep.ml) at=$&tb_rep
let dyn_row_mv = 1e3*(ml_row - vref_row)
let dyn_rep_mv = 1e3*(ml_rep - vref_rep)
let slope_row_v_per_ns = (ml_row_b - ml_row)/20e-3
let slope_rep_v_per_ns = (ml_rep_b - ml_rep)/20e-3
let dyn_spread_mv = dyn_row_mv - dyn_rep_mv
if dyn_row_mv < dyn_rep_mv
  let dyn_threshold_mv = dyn_row_mv
else
  let dyn_threshold_mv = dyn_rep_mv
end
* both rows must read mismatch at their strobe, or the search above found no flip
if m_row < half
  if m_rep < half
    print dyn_row_mv dyn_rep_mv dyn_spread_mv dyn_threshold_mv slope_row_v_per_ns slope_rep_v_per_ns
  else
    echo the replica read match at the latest strobe: no flip, no figure
  end
else
  echo the data row read match at the latest strobe: no flip, no figure
end
.endc
.end
