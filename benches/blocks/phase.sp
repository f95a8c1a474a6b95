phase bench: search, write and write-priority cycles, edge orders at one corner

* SUPPLY AND CODE 15
Vdd vdd 0 {vdd}
Vss vss 0 0
Xhi hi vdd vdd vss sg13g2_buf_1

* CLOCK: 50 PS SOURCE THROUGH BUF_8
Vclk clks 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
Xbc clk clks vdd vss sg13g2_buf_8

* REQUESTS: LAUNCHED 0.3 NS AFTER CLK FALLS
Vse ses 0 pwl(0 {vdd} 3.8n {vdd} 3.85n 0 8.8n 0 8.85n {vdd})
Vwe wes 0 pwl(0 0 3.8n 0 3.85n {vdd})
Xbs se ses vdd vss sg13g2_buf_2
Xbw we wes vdd vss sg13g2_buf_2

* DUT
Xp clk se we pre_b eval_s eval_w lat_b str_en vdd vss phase

* LOADS AS MEASURED: one drawn row, sldrv, wrdrv and wldrv each switched by a ramp (typical)
* PRE_B LOAD: THE 17 SAS BELOW PLUS THE ROWS' WIRE, 79 FF IN ALL (4.6 FF A ROW)
Xcp pre_b vss cap_cmim w=6.06u l=6.06u
* LAT_B LOAD: 49 LATCH CLOCKS (NMOS 0.3U + PMOS 0.3U) AND WIRE, 80 FF
Xll1 vss lat_b vss vss sg13_lv_nmos w=14.7u l=0.13u ng=49
Xll2 vdd lat_b vdd vdd sg13_lv_pmos w=14.7u l=0.13u ng=49
Xcl lat_b vss cap_cmim w=4.83u l=4.83u
* EVAL_S LOAD: 32 X (NMOS 0.4U + PMOS 0.4U) AND WIRE, 113 FF (7.0 FF A SEARCH-LINE DRIVER)
Xls1 vss eval_s vss vss sg13_lv_nmos w=12.8u l=0.13u ng=32
Xls2 vdd eval_s vdd vdd sg13_lv_pmos w=12.8u l=0.13u ng=32
Xcs eval_s vss cap_cmim w=7.00u l=7.00u
* EVAL_W LOAD: 33 X (NMOS 0.4U + PMOS 0.4U), 80 FF, 100 FF IN ALL
Xlw1 vss eval_w vss vss sg13_lv_nmos w=13.2u l=0.13u ng=33
Xlw2 vdd eval_w vdd vdd sg13_lv_pmos w=13.2u l=0.13u ng=33
Xcw eval_w vss cap_cmim w=7.30u l=7.30u
* STR_EN LOAD: THE DELAY LINE AT CODE 15 (LATEST STROBE)
Xd str_en hi hi hi hi strobe vref vdd vss dline
* STROBE LOAD: 17 SENSE AMPLIFIERS PLUS 20 FF WIRE
Xcq strobe vss cap_cmim w=3.65u l=3.65u
* PRE_B OF THE SAS FROM THE PHASE BLOCK; VREF 2 KOHM, 4 PF
Vref vrefsrc 0 {vref}
Xrref vrefsrc vref vss rppd w=1u l=7.5u
Xcref vref vss cap_cmim w=51.6u l=51.6u
* EACH SA: ML HELD NEAR VDD BY KIT RESISTOR, MATCH INTO BUF_1
Xrml0 vdd ml0 vss rppd w=1u l=2u
Xsa0 ml0 pre_b strobe vref m0 vdd vss mlsa
Xlm0 lm0 m0 vdd vss sg13g2_buf_1
Xrml1 vdd ml1 vss rppd w=1u l=2u
Xsa1 ml1 pre_b strobe vref m1 vdd vss mlsa
Xlm1 lm1 m1 vdd vss sg13g2_buf_1
Xrml2 vdd ml2 vss rppd w=1u l=2u
Xsa2 ml2 pre_b strobe vref m2 vdd vss mlsa
Xlm2 lm2 m2 vdd vss sg13g2_buf_1
Xrml3 vdd ml3 vss rppd w=1u l=2u
Xsa3 ml3 pre_b strobe vref m3 vdd vss mlsa
Xlm3 lm3 m3 vdd vss sg13g2_buf_1
Xrml4 vdd ml4 vss rppd w=1u l=2u
Xsa4 ml4 pre_b strobe vref m4 vdd vss mlsa
Xlm4 lm4 m4 vdd vss sg13g2_buf_1
Xrml5 vdd ml5 vss rppd w=1u l=2u
Xsa5 ml5 pre_b strobe vref m5 vdd vss mlsa
Xlm5 lm5 m5 vdd vss sg13g2_buf_1
Xrml6 vdd ml6 vss rppd w=1u l=2u
Xsa6 ml6 pre_b strobe vref m6 vdd vss mlsa
Xlm6 lm6 m6 vdd vss sg13g2_buf_1
Xrml7 vdd ml7 vss rppd w=1u l=2u
Xsa7 ml7 pre_b strobe vref m7 vdd vss mlsa
Xlm7 lm7 m7 vdd vss sg13g2_buf_1
Xrml8 vdd ml8 vss rppd w=1u l=2u
Xsa8 ml8 pre_b strobe vref m8 vdd vss mlsa
Xlm8 lm8 m8 vdd vss sg13g2_buf_1
Xrml9 vdd ml9 vss rppd w=1u l=2u
Xsa9 ml9 pre_b strobe vref m9 vdd vss mlsa
Xlm9 lm9 m9 vdd vss sg13g2_buf_1
Xrml10 vdd ml10 vss rppd w=1u l=2u
Xsa10 ml10 pre_b strobe vref m10 vdd vss mlsa
Xlm10 lm10 m10 vdd vss sg13g2_buf_1
Xrml11 vdd ml11 vss rppd w=1u l=2u
Xsa11 ml11 pre_b strobe vref m11 vdd vss mlsa
Xlm11 lm11 m11 vdd vss sg13g2_buf_1
Xrml12 vdd ml12 vss rppd w=1u l=2u
Xsa12 ml12 pre_b strobe vref m12 vdd vss mlsa
Xlm12 lm12 m12 vdd vss sg13g2_buf_1
Xrml13 vdd ml13 vss rppd w=1u l=2u
Xsa13 ml13 pre_b strobe vref m13 vdd vss mlsa
Xlm13 lm13 m13 vdd vss sg13g2_buf_1
Xrml14 vdd ml14 vss rppd w=1u l=2u
Xsa14 ml14 pre_b strobe vref m14 vdd vss mlsa
Xlm14 lm14 m14 vdd vss sg13g2_buf_1
Xrml15 vdd ml15 vss rppd w=1u l=2u
Xsa15 ml15 pre_b strobe vref m15 vdd vss mlsa
Xlm15 lm15 m15 vdd vss sg13g2_buf_1
Xrml16 vdd ml16 vss rppd w=1u l=2u
Xsa16 ml16 pre_b strobe vref m16 vdd vss mlsa
Xlm16 lm16 m16 vdd vss sg13g2_buf_1

.save v(clk) v(vdd) v(pre_b) v(lat_b) v(eval_s) v(eval_w) v(str_en) v(strobe)
.tran 5p 14n

.control
run
* LEVELS
meas tran vdd_v find v(vdd) at=0.5n
let vh = vdd_v*0.5
let v10 = vdd_v*0.1
let v90 = vdd_v*0.9
* SEARCH CYCLE: CLK RISE 1
let pr1 = -1
meas tran pr1 when v(pre_b)=$&v90 rise=1
let lr1 = -1
meas tran lr1 when v(lat_b)=$&v90 rise=1
let esr = -1
meas tran esr when v(eval_s)=$&v10 rise=1
let esf = -1
meas tran esf when v(eval_s)=$&v10 fall=1
let pf1 = -1
meas tran pf1 when v(pre_b)=$&v90 fall=1
let lf1 = -1
meas tran lf1 when v(lat_b)=$&v90 fall=1
let cks = -1
meas tran cks trig v(clk) val=$&vh rise=1 targ v(eval_s) val=$&vh rise=1
let ckq = -1
meas tran ckq trig v(clk) val=$&vh rise=1 targ v(strobe) val=$&vh rise=1
let sqf = -1
meas tran sqf when v(strobe)=$&v10 fall=1
let e_qr = -1
meas tran e_qr trig v(strobe) val=$&v10 rise=1 targ v(strobe) val=$&v90 rise=1
* WRITE CYCLE: CLK RISE 2
let pr2 = -1
meas tran pr2 when v(pre_b)=$&v90 rise=2
let lr2 = -1
meas tran lr2 when v(lat_b)=$&v90 rise=2
let ewr = -1
meas tran ewr when v(eval_w)=$&v10 rise=1
let ewf = -1
meas tran ewf when v(eval_w)=$&v10 fall=1
let pf2 = -1
meas tran pf2 when v(pre_b)=$&v90 fall=2
let lf2 = -1
meas tran lf2 when v(lat_b)=$&v90 fall=2
let ckw = -1
meas tran ckw trig v(clk) val=$&vh rise=2 targ v(eval_w) val=$&vh rise=1
* WRONG EVALUATE: EVAL_W IN SEARCH, EVAL_S IN WRITE AND BOTH-REQUEST CYCLES
let bad_w = -1
meas tran bad_w max v(eval_w) from=0.5n to=5.5n
let bad_s = -1
meas tran bad_s max v(eval_s) from=5.5n to=14n
let ewr3 = -1
meas tran ewr3 when v(eval_w)=$&vh rise=2
* EDGES 10-90, SEARCH AND WRITE CYCLES
let e_pr = -1
meas tran e_pr trig v(pre_b) val=$&v10 rise=1 targ v(pre_b) val=$&v90 rise=1
let e_pf = -1
meas tran e_pf trig v(pre_b) val=$&v90 fall=1 targ v(pre_b) val=$&v10 fall=1
let e_lr = -1
meas tran e_lr trig v(lat_b) val=$&v10 rise=1 targ v(lat_b) val=$&v90 rise=1
let e_lf = -1
meas tran e_lf trig v(lat_b) val=$&v90 fall=1 targ v(lat_b) val=$&v10 fall=1
let e_sr = -1
meas tran e_sr trig v(eval_s) val=$&v10 rise=1 targ v(eval_s) val=$&v90 rise=1
let e_sf = -1
meas tran e_sf trig v(eval_s) val=$&v90 fall=1 targ v(eval_s) val=$&v10 fall=1
let e_wr = -1
meas tran e_wr trig v(eval_w) val=$&v10 rise=1 targ v(eval_w) val=$&v90 rise=1
let e_wf = -1
meas tran e_wf trig v(eval_w) val=$&v90 fall=1 targ v(eval_w) val=$&v10 fall=1
let e_tr = -1
meas tran e_tr trig v(str_en) val=$&v10 rise=1 targ v(str_en) val=$&v90 rise=1
let e_tf = -1
meas tran e_tf trig v(str_en) val=$&v90 fall=1 targ v(str_en) val=$&v10 fall=1
* CHECKS: EVERY TIME MUST EXIST AND BE POSITIVE
let nbad = 0
if pr1 <= 0
  let nbad = nbad + 1
end
if lr1 <= 0
  let nbad = nbad + 1
end
if esr <= 0
  let nbad = nbad + 1
end
if esf <= 0
  let nbad = nbad + 1
end
if pf1 <= 0
  let nbad = nbad + 1
end
if lf1 <= 0
  let nbad = nbad + 1
end
if cks <= 0
  let nbad = nbad + 1
end
if ckq <= 0
  let nbad = nbad + 1
end
if sqf <= 0
  let nbad = nbad + 1
end
if e_qr <= 0
  let nbad = nbad + 1
end
if pr2 <= 0
  let nbad = nbad + 1
end
if lr2 <= 0
  let nbad = nbad + 1
end
if ewr <= 0
  let nbad = nbad + 1
end
if ewf <= 0
  let nbad = nbad + 1
end
if pf2 <= 0
  let nbad = nbad + 1
end
if lf2 <= 0
  let nbad = nbad + 1
end
if ckw <= 0
  let nbad = nbad + 1
end
if ewr3 <= 0
  let nbad = nbad + 1
end
if e_pr <= 0
  let nbad = nbad + 1
end
if e_pf <= 0
  let nbad = nbad + 1
end
if e_lr <= 0
  let nbad = nbad + 1
end
if e_lf <= 0
  let nbad = nbad + 1
end
if e_sr <= 0
  let nbad = nbad + 1
end
if e_sf <= 0
  let nbad = nbad + 1
end
if e_wr <= 0
  let nbad = nbad + 1
end
if e_wf <= 0
  let nbad = nbad + 1
end
if e_tr <= 0
  let nbad = nbad + 1
end
if e_tf <= 0
  let nbad = nbad + 1
end
let meas_failures = nbad
print meas_failures
if nbad = 0
  * NON-OVERLAP: EVAL 10 % AGAINST PRE_B AND LAT_B 90 %
  let hi_s = pr1
  if lr1 > pr1
    let hi_s = lr1
  end
  let lo_s = pf1
  if lf1 < pf1
    let lo_s = lf1
  end
  let hi_w = pr2
  if lr2 > pr2
    let hi_w = lr2
  end
  let lo_w = pf2
  if lf2 < pf2
    let lo_w = lf2
  end
  let t_pre_to_eval_s_ps = (esr - hi_s)*1e12
  let t_pre_to_eval_w_ps = (ewr - hi_w)*1e12
  let t_eval_to_pre_s_ps = (lo_s - esf)*1e12
  let t_eval_to_pre_w_ps = (lo_w - ewf)*1e12
  let t_pre_to_eval_ps = t_pre_to_eval_s_ps
  if t_pre_to_eval_w_ps < t_pre_to_eval_ps
    let t_pre_to_eval_ps = t_pre_to_eval_w_ps
  end
  let t_eval_to_pre_ps = t_eval_to_pre_s_ps
  if t_eval_to_pre_w_ps < t_eval_to_pre_ps
    let t_eval_to_pre_ps = t_eval_to_pre_w_ps
  end
  let clk_to_eval_s_ps = cks*1e12
  let clk_to_eval_w_ps = ckw*1e12
  let clk_to_eval_ps = clk_to_eval_s_ps
  if clk_to_eval_w_ps > clk_to_eval_ps
    let clk_to_eval_ps = clk_to_eval_w_ps
  end
  let clk_to_strobe_ps = ckq*1e12
  * STROBE OFF (10 %) BEFORE PRE_B FALLS (90 %)
  let t_strobe_to_pre_ps = (pf1 - sqf)*1e12
  let strobe_rise_ps = e_qr*1e12
  compose ev values $&e_pr $&e_pf $&e_lr $&e_lf $&e_sr $&e_sf $&e_wr $&e_wf $&e_tr $&e_tf
  let edge_max_ps = vecmax(ev)*1e12
  let edge_pre_b_ps = vecmax(ev[0,1])*1e12
  let edge_lat_b_ps = vecmax(ev[2,3])*1e12
  let edge_eval_s_ps = vecmax(ev[4,5])*1e12
  let edge_eval_w_ps = vecmax(ev[6,7])*1e12
  let edge_str_en_ps = vecmax(ev[8,9])*1e12
  let wrong_w = bad_w
  let wrong_eval_mv = bad_s*1e3
  if wrong_w > bad_s
    let wrong_eval_mv = wrong_w*1e3
  end
  print t_pre_to_eval_ps t_eval_to_pre_ps clk_to_eval_ps edge_max_ps
  print t_pre_to_eval_s_ps t_pre_to_eval_w_ps t_eval_to_pre_s_ps t_eval_to_pre_w_ps
  print clk_to_eval_s_ps clk_to_eval_w_ps clk_to_strobe_ps wrong_eval_mv
  print t_strobe_to_pre_ps strobe_rise_ps
  print edge_pre_b_ps edge_lat_b_ps edge_eval_s_ps edge_eval_w_ps edge_str_en_ps
end
.endc
.end
