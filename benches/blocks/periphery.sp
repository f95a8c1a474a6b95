* periphery drivers: sldrv, wrdrv, wldrv on one loaded column of real camcells
Vdd vdd 0 {vdd}
* SEPARATE SUPPLY PIN OF SLDRV FOR ITS ENERGY
Vdsl vddsl 0 {vdd}
* PHASES THROUGH KIT BUFFERS, CYCLE 5 NS, EVAL FROM 2.5 NS
Vlat latb_in 0 pulse(0 {vdd} 2.5n 50p 50p 2.6n 5n)
Xblat lat_b latb_in vdd 0 sg13g2_buf_8
Vpre preb_in 0 pulse(0 {vdd} 2.5n 50p 50p 2.6n 5n)
Xbpre pre_b preb_in vdd 0 sg13g2_buf_8
Vevs evs_in 0 pwl(0 0 2.65n 0 2.70n {vdd} 5.00n {vdd} 5.05n 0 7.65n 0 7.70n {vdd} 10.00n {vdd} 10.05n 0 12.65n 0 12.70n {vdd} 15.00n {vdd} 15.05n 0)
Xbevs eval_s evs_in vdd 0 sg13g2_buf_8
Vevw evw_in 0 pwl(0 0 17.65n 0 17.70n {vdd} 20.00n {vdd} 20.05n 0 22.65n 0 22.70n {vdd} 25.00n {vdd} 25.05n 0 27.65n 0 27.70n {vdd} 30.00n {vdd} 30.05n 0)
Xbevw eval_w evw_in vdd 0 sg13g2_buf_8
* DATA PINS THROUGH KIT BUFFERS, CHANGES WHILE LAT_B HIGH
Vkey key_in 0 pwl(0 0 0.10n 0 0.15n {vdd} 3.50n {vdd} 3.55n 0 8.50n 0 8.55n {vdd} 15.10n {vdd} 15.15n 0)
Xbkey key key_in vdd 0 sg13g2_buf_1
Vmask mask_in 0 pwl(0 0 8.70n 0 8.75n {vdd} 15.10n {vdd} 15.15n 0)
Xbmask mask mask_in vdd 0 sg13g2_buf_1
Vd d_in 0 pwl(0 0 15.10n 0 15.15n {vdd} 18.50n {vdd} 18.55n 0 25.10n 0 25.15n {vdd})
Xbd d d_in vdd 0 sg13g2_buf_1
Vsel sel_in 0 pwl(0 0 15.10n 0 15.15n {vdd} 25.10n {vdd} 25.15n 0 28.50n 0 28.55n {vdd})
Xbsel sel sel_in vdd 0 sg13g2_buf_1
* DEVICES UNDER TEST
Xsl lat_b key mask eval_s sl slb vddsl 0 sldrv
Xwr lat_b d eval_w bl blb vdd 0 wrdrv
Xwl lat_b sel eval_w wl vdd 0 wldrv
* COLUMN: 16 UNSELECTED ROWS, ALTERNATE DATA
Xc0 0 bl blb sl slb vdd vdd 0 camcell
Xc1 0 bl blb sl slb vdd vdd 0 camcell
Xc2 0 bl blb sl slb vdd vdd 0 camcell
Xc3 0 bl blb sl slb vdd vdd 0 camcell
Xc4 0 bl blb sl slb vdd vdd 0 camcell
Xc5 0 bl blb sl slb vdd vdd 0 camcell
Xc6 0 bl blb sl slb vdd vdd 0 camcell
Xc7 0 bl blb sl slb vdd vdd 0 camcell
Xc8 0 bl blb sl slb vdd vdd 0 camcell
Xc9 0 bl blb sl slb vdd vdd 0 camcell
Xc10 0 bl blb sl slb vdd vdd 0 camcell
Xc11 0 bl blb sl slb vdd vdd 0 camcell
Xc12 0 bl blb sl slb vdd vdd 0 camcell
Xc13 0 bl blb sl slb vdd vdd 0 camcell
Xc14 0 bl blb sl slb vdd vdd 0 camcell
Xc15 0 bl blb sl slb vdd vdd 0 camcell
* COLUMN: SELECTED CELL AT THE FAR END
Xcw wl bl blb sl slb vdd vdd 0 camcell
* ROW: 15 MORE CELLS ON THE WORD LINE, PRECHARGED BITLINES
Xr1 wl vdd vdd 0 0 vdd vdd 0 camcell
Xr2 wl vdd vdd 0 0 vdd vdd 0 camcell
Xr3 wl vdd vdd 0 0 vdd vdd 0 camcell
Xr4 wl vdd vdd 0 0 vdd vdd 0 camcell
Xr5 wl vdd vdd 0 0 vdd vdd 0 camcell
Xr6 wl vdd vdd 0 0 vdd vdd 0 camcell
Xr7 wl vdd vdd 0 0 vdd vdd 0 camcell
Xr8 wl vdd vdd 0 0 vdd vdd 0 camcell
Xr9 wl vdd vdd 0 0 vdd vdd 0 camcell
Xr10 wl vdd vdd 0 0 vdd vdd 0 camcell
Xr11 wl vdd vdd 0 0 vdd vdd 0 camcell
Xr12 wl vdd vdd 0 0 vdd vdd 0 camcell
Xr13 wl vdd vdd 0 0 vdd vdd 0 camcell
Xr14 wl vdd vdd 0 0 vdd vdd 0 camcell
Xr15 wl vdd vdd 0 0 vdd vdd 0 camcell
* DRAWN WIRE, 17 ROWS OF THE EXTRACTED mlrow: SL 1.37 AND BL 2.76 FF A ROW, WL 18.1 FF
Xcsl sl 0 cap_cmim w=3.92u l=3.92u
Xcslb slb 0 cap_cmim w=3.92u l=3.92u
Xcbl bl 0 cap_cmim w=5.59u l=5.59u
Xcblb blb 0 cap_cmim w=5.59u l=5.59u
Xcwl wl 0 cap_cmim w=3.47u l=3.47u
* INITIAL CELL STATES: COLUMN ALL D=0, WORST SL VS SLB LOAD
.ic v(xc0.q)=0 v(xc0.qb)=1 v(xc1.q)=0 v(xc1.qb)=1 v(xc2.q)=0 v(xc2.qb)=1 v(xc3.q)=0 v(xc3.qb)=1
+ v(xc4.q)=0 v(xc4.qb)=1 v(xc5.q)=0 v(xc5.qb)=1 v(xc6.q)=0 v(xc6.qb)=1 v(xc7.q)=0 v(xc7.qb)=1
+ v(xc8.q)=0 v(xc8.qb)=1 v(xc9.q)=0 v(xc9.qb)=1 v(xc10.q)=0 v(xc10.qb)=1 v(xc11.q)=0 v(xc11.qb)=1
+ v(xc12.q)=0 v(xc12.qb)=1 v(xc13.q)=0 v(xc13.qb)=1 v(xc14.q)=0 v(xc14.qb)=1 v(xc15.q)=0 v(xc15.qb)=1
+ v(xcw.q)=0 v(xcw.qb)=1
.ic v(xr1.q)=1 v(xr1.qb)=0 v(xr2.q)=0 v(xr2.qb)=1 v(xr3.q)=1 v(xr3.qb)=0 v(xr4.q)=0 v(xr4.qb)=1
+ v(xr5.q)=1 v(xr5.qb)=0 v(xr6.q)=0 v(xr6.qb)=1 v(xr7.q)=1 v(xr7.qb)=0 v(xr8.q)=0 v(xr8.qb)=1
+ v(xr9.q)=1 v(xr9.qb)=0 v(xr10.q)=0 v(xr10.qb)=1 v(xr11.q)=1 v(xr11.qb)=0 v(xr12.q)=0 v(xr12.qb)=1
+ v(xr13.q)=1 v(xr13.qb)=0 v(xr14.q)=0 v(xr14.qb)=1 v(xr15.q)=1 v(xr15.qb)=0
.tran 5p 32.5n
.save v(xr1.q) v(xr2.q) v(xr3.q) v(xr4.q) v(xr5.q) v(xr6.q) v(xr7.q) v(xr8.q) v(xr9.q) v(xr10.q) v(xr11.q) v(xr12.q) v(xr13.q) v(xr14.q) v(xr15.q)
.save i(vdsl) v(sl) v(slb) v(bl) v(blb) v(wl) v(eval_s) v(eval_w) v(pre_b) v(lat_b) v(xcw.q) v(xcw.qb) v(vdd)
.control
run
meas tran vdd_v find v(vdd) at=1n
let vh = vdd_v*0.5
let v10 = vdd_v*0.1
let v90 = vdd_v*0.9
* SEARCH LINES: SL IN CYCLE 0, SLB IN CYCLE 1
meas tran t_sl trig v(eval_s) val=$&vh rise=1 targ v(sl) val=$&vh rise=1
meas tran t_slb trig v(eval_s) val=$&vh rise=2 targ v(slb) val=$&vh rise=1
meas tran t_slf trig v(eval_s) val=$&vh fall=1 targ v(sl) val=$&vh fall=1
meas tran t_slbf trig v(eval_s) val=$&vh fall=2 targ v(slb) val=$&vh fall=1
meas tran sl_r trig v(sl) val=$&v10 rise=1 targ v(sl) val=$&v90 rise=1
meas tran sl_f trig v(sl) val=$&v90 fall=1 targ v(sl) val=$&v10 fall=1
meas tran slb_r trig v(slb) val=$&v10 rise=1 targ v(slb) val=$&v90 rise=1
meas tran slb_f trig v(slb) val=$&v90 fall=1 targ v(slb) val=$&v10 fall=1
* HOLD AND GATING OF THE SEARCH LINES
meas tran sl_min0 min v(sl) from=3.2n to=4.9n
meas tran slb_max0 max v(slb) from=0n to=7.5n
meas tran slb_min1 min v(slb) from=8.2n to=9.9n
meas tran sl_max1 max v(sl) from=5.5n to=12.5n
meas tran sl_max2 max v(sl) from=12.5n to=32.5n
meas tran slb_max2 max v(slb) from=12.5n to=32.5n
* WORD LINE
meas tran wl_r trig v(wl) val=$&v10 rise=1 targ v(wl) val=$&v90 rise=1
meas tran wl_f trig v(wl) val=$&v90 fall=1 targ v(wl) val=$&v10 fall=1
meas tran t_wl trig v(eval_w) val=$&vh rise=1 targ v(wl) val=$&vh rise=1
meas tran t_wloff trig v(eval_w) val=$&vh fall=1 targ v(wl) val=$&vh fall=1
meas tran wl_max_s max v(wl) from=0n to=17.5n
meas tran wl_max5 max v(wl) from=27.5n to=32.5n
* WRITE 1 IN CYCLE 3, WRITE 0 IN CYCLE 4, NO WRITE IN CYCLE 5
meas tran t_w1 trig v(wl) val=$&vh rise=1 targ v(xcw.q) val=$&vh rise=1
meas tran t_w0 trig v(wl) val=$&vh rise=2 targ v(xcw.q) val=$&vh fall=1
meas tran q3 find v(xcw.q) at=19.9n
meas tran qb3 find v(xcw.qb) at=19.9n
meas tran q4 find v(xcw.q) at=24.9n
meas tran qb4 find v(xcw.qb) at=24.9n
meas tran q5 find v(xcw.q) at=32.4n
meas tran qb5 find v(xcw.qb) at=32.4n
* SLDRV ENERGY OVER ONE SEARCH CYCLE, SL RISE AND FALL
meas tran q_sl integ i(vdsl) from=2.5n to=7.5n
meas tran blb_low min v(blb) from=17.5n to=20.0n
meas tran bl_low min v(bl) from=22.5n to=25.0n
meas tran t_blb_pre trig v(pre_b) val=$&vh fall=4 targ v(blb) val=$&v90 rise=1
* FIGURES
let sl_rise_ps = sl_r*1e12
let sl_fall_ps = sl_f*1e12
let slb_rise_ps = slb_r*1e12
let slb_fall_ps = slb_f*1e12
let t_sl_ps = t_sl*1e12
let t_slb_ps = t_slb*1e12
let sl_skew_ps = abs(t_slb - t_sl)*1e12
let sl_fall_skew_ps = abs(t_slbf - t_slf)*1e12
let wl_rise_ps = wl_r*1e12
let wl_fall_ps = wl_f*1e12
let t_wl_ps = t_wl*1e12
let t_wl_off_ps = t_wloff*1e12
let t_write1_ps = t_w1*1e12
let t_write0_ps = t_w0*1e12
let e_sl_fj = -q_sl*vdd_v*1e15
let blb_low_mv = blb_low*1e3
let bl_low_mv = bl_low*1e3
let t_bl_restore_ps = t_blb_pre*1e12
print e_sl_fj sl_rise_ps sl_fall_ps slb_rise_ps slb_fall_ps t_sl_ps t_slb_ps sl_skew_ps sl_fall_skew_ps
print wl_rise_ps wl_fall_ps t_wl_ps t_wl_off_ps t_write1_ps t_write0_ps blb_low_mv bl_low_mv t_bl_restore_ps
* PASS FLAGS
let hold_fail = 0
if sl_min0 < v90
  let hold_fail = hold_fail + 1
end
if slb_min1 < v90
  let hold_fail = hold_fail + 1
end
if slb_max0 > v10
  let hold_fail = hold_fail + 1
end
if sl_max1 > v10
  let hold_fail = hold_fail + 1
end
if sl_max2 > v10
  let hold_fail = hold_fail + 1
end
if slb_max2 > v10
  let hold_fail = hold_fail + 1
end
if wl_max_s > v10
  let hold_fail = hold_fail + 1
end
if wl_max5 > v10
  let hold_fail = hold_fail + 1
end
let write_fail = 0
if q3 < v90
  let write_fail = write_fail + 1
end
if qb3 > v10
  let write_fail = write_fail + 1
end
if q4 > v10
  let write_fail = write_fail + 1
end
if qb4 < v90
  let write_fail = write_fail + 1
end
if q5 > v10
  let write_fail = write_fail + 1
end
if qb5 < v90
  let write_fail = write_fail + 1
end
* ROW CELLS HALF-READ WHILE WL HIGH: NONE MAY FLIP
let row_flips = 0
meas tran qr1 find v(xr1.q) at=32.4n
if qr1 < vh
  let row_flips = row_flips + 1
end
meas tran qr2 find v(xr2.q) at=32.4n
if qr2 > vh
  let row_flips = row_flips + 1
end
meas tran qr3 find v(xr3.q) at=32.4n
if qr3 < vh
  let row_flips = row_flips + 1
end
meas tran qr4 find v(xr4.q) at=32.4n
if qr4 > vh
  let row_flips = row_flips + 1
end
meas tran qr5 find v(xr5.q) at=32.4n
if qr5 < vh
  let row_flips = row_flips + 1
end
meas tran qr6 find v(xr6.q) at=32.4n
if qr6 > vh
  let row_flips = row_flips + 1
end
meas tran qr7 find v(xr7.q) at=32.4n
if qr7 < vh
  let row_flips = row_flips + 1
end
meas tran qr8 find v(xr8.q) at=32.4n
if qr8 > vh
  let row_flips = row_flips + 1
end
meas tran qr9 find v(xr9.q) at=32.4n
if qr9 < vh
  let row_flips = row_flips + 1
end
meas tran qr10 find v(xr10.q) at=32.4n
if qr10 > vh
  let row_flips = row_flips + 1
end
meas tran qr11 find v(xr11.q) at=32.4n
if qr11 < vh
  let row_flips = row_flips + 1
end
meas tran qr12 find v(xr12.q) at=32.4n
if qr12 > vh
  let row_flips = row_flips + 1
end
meas tran qr13 find v(xr13.q) at=32.4n
if qr13 < vh
  let row_flips = row_flips + 1
end
meas tran qr14 find v(xr14.q) at=32.4n
if qr14 > vh
  let row_flips = row_flips + 1
end
meas tran qr15 find v(xr15.q) at=32.4n
if qr15 < vh
  let row_flips = row_flips + 1
end
let write_ok = 1
if write_fail > 0
  let write_ok = 0
end
let latch_hold_ok = 1
if hold_fail > 0
  let latch_hold_ok = 0
end
print write_ok latch_hold_ok row_flips
.endc
.end
