* mlrow and mlrep: stack current, ML fall, droop, kickback, restore, MATCH
.include $ROOT/spice/mlrow.sp
.include $ROOT/spice/mlrep.sp
Vdd vdd 0 {vdd}
* PHASES THROUGH KIT BUFFERS
Vpre preb_in 0 pwl(0 0 1.000n 0 1.030n {vdd} 3.600n {vdd} 3.630n 0 6.000n 0 6.030n {vdd} 8.600n {vdd} 8.630n 0 11.000n 0 11.030n {vdd} 13.600n {vdd} 13.630n 0)
Xbpre pre_b preb_in vdd 0 sg13g2_buf_4
Vstr str_in 0 pwl(0 0 2.650n 0 2.680n {vdd} 3.500n {vdd} 3.530n 0 7.650n 0 7.680n {vdd} 8.500n {vdd} 8.530n 0 12.650n 0 12.680n {vdd} 13.500n {vdd} 13.530n 0)
Xbstr strobe str_in vdd 0 sg13g2_buf_4
Vwl wl_in 0 0
Xbwl wl wl_in vdd 0 sg13g2_buf_4
* SEARCH LINES, ONE BUFFER EACH, 9 FF WIRE
Vsl15 sl15_in 0 pwl(0 0 1.150n 0 1.180n {vdd} 3.500n {vdd} 3.530n 0)
Xbsl15 sl15 sl15_in vdd 0 sg13g2_buf_4
Xcsl15 sl15 0 cap_cmim w=2.45u l=2.45u
Vslb15 slb15_in 0 pwl(0 0 6.150n 0 6.180n {vdd} 8.500n {vdd} 8.530n 0 11.150n 0 11.180n {vdd} 13.500n {vdd} 13.530n 0)
Xbslb15 slb15 slb15_in vdd 0 sg13g2_buf_4
Xcslb15 slb15 0 cap_cmim w=2.45u l=2.45u
Vsl14 sl14_in 0 pwl(0 0 1.150n 0 1.180n {vdd} 3.500n {vdd} 3.530n 0 6.150n 0 6.180n {vdd} 8.500n {vdd} 8.530n 0)
Xbsl14 sl14 sl14_in vdd 0 sg13g2_buf_4
Xcsl14 sl14 0 cap_cmim w=2.45u l=2.45u
Vslb14 slb14_in 0 pwl(0 0 11.150n 0 11.180n {vdd} 13.500n {vdd} 13.530n 0)
Xbslb14 slb14 slb14_in vdd 0 sg13g2_buf_4
Xcslb14 slb14 0 cap_cmim w=2.45u l=2.45u
Vsl13 sl13_in 0 0
Xbsl13 sl13 sl13_in vdd 0 sg13g2_buf_4
Xcsl13 sl13 0 cap_cmim w=2.45u l=2.45u
Vslb13 slb13_in 0 pwl(0 0 1.150n 0 1.180n {vdd} 3.500n {vdd} 3.530n 0 6.150n 0 6.180n {vdd} 8.500n {vdd} 8.530n 0 11.150n 0 11.180n {vdd} 13.500n {vdd} 13.530n 0)
Xbslb13 slb13 slb13_in vdd 0 sg13g2_buf_4
Xcslb13 slb13 0 cap_cmim w=2.45u l=2.45u
Vsl12 sl12_in 0 0
Xbsl12 sl12 sl12_in vdd 0 sg13g2_buf_4
Xcsl12 sl12 0 cap_cmim w=2.45u l=2.45u
Vslb12 slb12_in 0 pwl(0 0 1.150n 0 1.180n {vdd} 3.500n {vdd} 3.530n 0 6.150n 0 6.180n {vdd} 8.500n {vdd} 8.530n 0 11.150n 0 11.180n {vdd} 13.500n {vdd} 13.530n 0)
Xbslb12 slb12 slb12_in vdd 0 sg13g2_buf_4
Xcslb12 slb12 0 cap_cmim w=2.45u l=2.45u
Vsl11 sl11_in 0 0
Xbsl11 sl11 sl11_in vdd 0 sg13g2_buf_4
Xcsl11 sl11 0 cap_cmim w=2.45u l=2.45u
Vslb11 slb11_in 0 pwl(0 0 1.150n 0 1.180n {vdd} 3.500n {vdd} 3.530n 0 6.150n 0 6.180n {vdd} 8.500n {vdd} 8.530n 0 11.150n 0 11.180n {vdd} 13.500n {vdd} 13.530n 0)
Xbslb11 slb11 slb11_in vdd 0 sg13g2_buf_4
Xcslb11 slb11 0 cap_cmim w=2.45u l=2.45u
Vsl10 sl10_in 0 0
Xbsl10 sl10 sl10_in vdd 0 sg13g2_buf_4
Xcsl10 sl10 0 cap_cmim w=2.45u l=2.45u
Vslb10 slb10_in 0 pwl(0 0 1.150n 0 1.180n {vdd} 3.500n {vdd} 3.530n 0 6.150n 0 6.180n {vdd} 8.500n {vdd} 8.530n 0 11.150n 0 11.180n {vdd} 13.500n {vdd} 13.530n 0)
Xbslb10 slb10 slb10_in vdd 0 sg13g2_buf_4
Xcslb10 slb10 0 cap_cmim w=2.45u l=2.45u
Vsl9 sl9_in 0 0
Xbsl9 sl9 sl9_in vdd 0 sg13g2_buf_4
Xcsl9 sl9 0 cap_cmim w=2.45u l=2.45u
Vslb9 slb9_in 0 pwl(0 0 1.150n 0 1.180n {vdd} 3.500n {vdd} 3.530n 0 6.150n 0 6.180n {vdd} 8.500n {vdd} 8.530n 0 11.150n 0 11.180n {vdd} 13.500n {vdd} 13.530n 0)
Xbslb9 slb9 slb9_in vdd 0 sg13g2_buf_4
Xcslb9 slb9 0 cap_cmim w=2.45u l=2.45u
Vsl8 sl8_in 0 0
Xbsl8 sl8 sl8_in vdd 0 sg13g2_buf_4
Xcsl8 sl8 0 cap_cmim w=2.45u l=2.45u
Vslb8 slb8_in 0 pwl(0 0 1.150n 0 1.180n {vdd} 3.500n {vdd} 3.530n 0 6.150n 0 6.180n {vdd} 8.500n {vdd} 8.530n 0 11.150n 0 11.180n {vdd} 13.500n {vdd} 13.530n 0)
Xbslb8 slb8 slb8_in vdd 0 sg13g2_buf_4
Xcslb8 slb8 0 cap_cmim w=2.45u l=2.45u
Vsl7 sl7_in 0 0
Xbsl7 sl7 sl7_in vdd 0 sg13g2_buf_4
Xcsl7 sl7 0 cap_cmim w=2.45u l=2.45u
Vslb7 slb7_in 0 pwl(0 0 1.150n 0 1.180n {vdd} 3.500n {vdd} 3.530n 0 6.150n 0 6.180n {vdd} 8.500n {vdd} 8.530n 0 11.150n 0 11.180n {vdd} 13.500n {vdd} 13.530n 0)
Xbslb7 slb7 slb7_in vdd 0 sg13g2_buf_4
Xcslb7 slb7 0 cap_cmim w=2.45u l=2.45u
Vsl6 sl6_in 0 0
Xbsl6 sl6 sl6_in vdd 0 sg13g2_buf_4
Xcsl6 sl6 0 cap_cmim w=2.45u l=2.45u
Vslb6 slb6_in 0 pwl(0 0 1.150n 0 1.180n {vdd} 3.500n {vdd} 3.530n 0 6.150n 0 6.180n {vdd} 8.500n {vdd} 8.530n 0 11.150n 0 11.180n {vdd} 13.500n {vdd} 13.530n 0)
Xbslb6 slb6 slb6_in vdd 0 sg13g2_buf_4
Xcslb6 slb6 0 cap_cmim w=2.45u l=2.45u
Vsl5 sl5_in 0 0
Xbsl5 sl5 sl5_in vdd 0 sg13g2_buf_4
Xcsl5 sl5 0 cap_cmim w=2.45u l=2.45u
Vslb5 slb5_in 0 pwl(0 0 1.150n 0 1.180n {vdd} 3.500n {vdd} 3.530n 0 6.150n 0 6.180n {vdd} 8.500n {vdd} 8.530n 0 11.150n 0 11.180n {vdd} 13.500n {vdd} 13.530n 0)
Xbslb5 slb5 slb5_in vdd 0 sg13g2_buf_4
Xcslb5 slb5 0 cap_cmim w=2.45u l=2.45u
Vsl4 sl4_in 0 0
Xbsl4 sl4 sl4_in vdd 0 sg13g2_buf_4
Xcsl4 sl4 0 cap_cmim w=2.45u l=2.45u
Vslb4 slb4_in 0 pwl(0 0 1.150n 0 1.180n {vdd} 3.500n {vdd} 3.530n 0 6.150n 0 6.180n {vdd} 8.500n {vdd} 8.530n 0 11.150n 0 11.180n {vdd} 13.500n {vdd} 13.530n 0)
Xbslb4 slb4 slb4_in vdd 0 sg13g2_buf_4
Xcslb4 slb4 0 cap_cmim w=2.45u l=2.45u
Vsl3 sl3_in 0 0
Xbsl3 sl3 sl3_in vdd 0 sg13g2_buf_4
Xcsl3 sl3 0 cap_cmim w=2.45u l=2.45u
Vslb3 slb3_in 0 pwl(0 0 1.150n 0 1.180n {vdd} 3.500n {vdd} 3.530n 0 6.150n 0 6.180n {vdd} 8.500n {vdd} 8.530n 0 11.150n 0 11.180n {vdd} 13.500n {vdd} 13.530n 0)
Xbslb3 slb3 slb3_in vdd 0 sg13g2_buf_4
Xcslb3 slb3 0 cap_cmim w=2.45u l=2.45u
Vsl2 sl2_in 0 0
Xbsl2 sl2 sl2_in vdd 0 sg13g2_buf_4
Xcsl2 sl2 0 cap_cmim w=2.45u l=2.45u
Vslb2 slb2_in 0 pwl(0 0 1.150n 0 1.180n {vdd} 3.500n {vdd} 3.530n 0 6.150n 0 6.180n {vdd} 8.500n {vdd} 8.530n 0 11.150n 0 11.180n {vdd} 13.500n {vdd} 13.530n 0)
Xbslb2 slb2 slb2_in vdd 0 sg13g2_buf_4
Xcslb2 slb2 0 cap_cmim w=2.45u l=2.45u
Vsl1 sl1_in 0 0
Xbsl1 sl1 sl1_in vdd 0 sg13g2_buf_4
Xcsl1 sl1 0 cap_cmim w=2.45u l=2.45u
Vslb1 slb1_in 0 pwl(0 0 1.150n 0 1.180n {vdd} 3.500n {vdd} 3.530n 0 6.150n 0 6.180n {vdd} 8.500n {vdd} 8.530n 0 11.150n 0 11.180n {vdd} 13.500n {vdd} 13.530n 0)
Xbslb1 slb1 slb1_in vdd 0 sg13g2_buf_4
Xcslb1 slb1 0 cap_cmim w=2.45u l=2.45u
Vsl0 sl0_in 0 0
Xbsl0 sl0 sl0_in vdd 0 sg13g2_buf_4
Xcsl0 sl0 0 cap_cmim w=2.45u l=2.45u
Vslb0 slb0_in 0 pwl(0 0 1.150n 0 1.180n {vdd} 3.500n {vdd} 3.530n 0 6.150n 0 6.180n {vdd} 8.500n {vdd} 8.530n 0 11.150n 0 11.180n {vdd} 13.500n {vdd} 13.530n 0)
Xbslb0 slb0 slb0_in vdd 0 sg13g2_buf_4
Xcslb0 slb0 0 cap_cmim w=2.45u l=2.45u
* BITLINES HELD HIGH THROUGH KIT RESISTOR
Xrbl vdd blh 0 rsil w=1u l=1u
* VREF: 2 KOHM AND 4 PF KIT MIM, 17 SENSE AMPLIFIERS
Vref vrefsrc 0 {vref}
Xrref vrefsrc vref 0 rppd w=1u l=7.5u
Xcref vref 0 cap_cmim w=51.6u l=51.6u
xa wl blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh
+ sl15 sl14 sl13 sl12 sl11 sl10 sl9 sl8 sl7 sl6 sl5 sl4 sl3 sl2 sl1 sl0
+ slb15 slb14 slb13 slb12 slb11 slb10 slb9 slb8 slb7 slb6 slb5 slb4 slb3 slb2 slb1 slb0
+ pre_b strobe vref m_a vdd 0 mlrow
Xla ld_a m_a vdd 0 sg13g2_buf_1
Xcla m_a 0 cap_cmim w=2.58u l=2.58u
xb wl blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh
+ sl15 sl14 sl13 sl12 sl11 sl10 sl9 sl8 sl7 sl6 sl5 sl4 sl3 sl2 sl1 sl0
+ slb15 slb14 slb13 slb12 slb11 slb10 slb9 slb8 slb7 slb6 slb5 slb4 slb3 slb2 slb1 slb0
+ pre_b strobe vref m_b vdd 0 mlrow
Xlb ld_b m_b vdd 0 sg13g2_buf_1
Xclb m_b 0 cap_cmim w=2.58u l=2.58u
xr wl blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh blh
+ sl15 sl14 sl13 sl12 sl11 sl10 sl9 sl8 sl7 sl6 sl5 sl4 sl3 sl2 sl1 sl0
+ slb15 slb14 slb13 slb12 slb11 slb10 slb9 slb8 slb7 slb6 slb5 slb4 slb3 slb2 slb1 slb0
+ pre_b strobe vref m_r vdd 0 mlrep
Xlr ld_r m_r vdd 0 sg13g2_buf_1
Xclr m_r 0 cap_cmim w=2.58u l=2.58u
* 14 MORE SENSE AMPLIFIERS ON VREF
xs0 mld0 pre_b strobe vref md0 vdd 0 mlsa
Xcd0 mld0 0 cap_cmim w=4.47u l=4.47u
xs1 mld1 pre_b strobe vref md1 vdd 0 mlsa
Xcd1 mld1 0 cap_cmim w=4.47u l=4.47u
xs2 mld2 pre_b strobe vref md2 vdd 0 mlsa
Xcd2 mld2 0 cap_cmim w=4.47u l=4.47u
xs3 mld3 pre_b strobe vref md3 vdd 0 mlsa
Xcd3 mld3 0 cap_cmim w=4.47u l=4.47u
xs4 mld4 pre_b strobe vref md4 vdd 0 mlsa
Xcd4 mld4 0 cap_cmim w=4.47u l=4.47u
xs5 mld5 pre_b strobe vref md5 vdd 0 mlsa
Xcd5 mld5 0 cap_cmim w=4.47u l=4.47u
xs6 mld6 pre_b strobe vref md6 vdd 0 mlsa
Xcd6 mld6 0 cap_cmim w=4.47u l=4.47u
xs7 mld7 pre_b strobe vref md7 vdd 0 mlsa
Xcd7 mld7 0 cap_cmim w=4.47u l=4.47u
xs8 mld8 pre_b strobe vref md8 vdd 0 mlsa
Xcd8 mld8 0 cap_cmim w=4.47u l=4.47u
xs9 mld9 pre_b strobe vref md9 vdd 0 mlsa
Xcd9 mld9 0 cap_cmim w=4.47u l=4.47u
xs10 mld10 pre_b strobe vref md10 vdd 0 mlsa
Xcd10 mld10 0 cap_cmim w=4.47u l=4.47u
xs11 mld11 pre_b strobe vref md11 vdd 0 mlsa
Xcd11 mld11 0 cap_cmim w=4.47u l=4.47u
xs12 mld12 pre_b strobe vref md12 vdd 0 mlsa
Xcd12 mld12 0 cap_cmim w=4.47u l=4.47u
xs13 mld13 pre_b strobe vref md13 vdd 0 mlsa
Xcd13 mld13 0 cap_cmim w=4.47u l=4.47u
* ONE STACK AND ONE WEAK STACK AT VREF
Vmls mlssrc 0 {vref}
Xrmls mlssrc mls 0 rsil w=1u l=1u
xst wl blh blh sl15 0 mls vdd 0 camcell
Vmlw mlwsrc 0 {vref}
Xrmlw mlwsrc mlw 0 rsil w=1u l=1u
xsw wl blh blh sl15 0 mlw vdd 0 camcell_weak
.ic v(xa.xc0.q)=0 v(xa.xc0.qb)={vdd} v(xa.xc1.q)=0 v(xa.xc1.qb)={vdd}
.ic v(xa.xc2.q)=0 v(xa.xc2.qb)={vdd} v(xa.xc3.q)=0 v(xa.xc3.qb)={vdd}
.ic v(xa.xc4.q)=0 v(xa.xc4.qb)={vdd} v(xa.xc5.q)=0 v(xa.xc5.qb)={vdd}
.ic v(xa.xc6.q)=0 v(xa.xc6.qb)={vdd} v(xa.xc7.q)=0 v(xa.xc7.qb)={vdd}
.ic v(xa.xc8.q)=0 v(xa.xc8.qb)={vdd} v(xa.xc9.q)=0 v(xa.xc9.qb)={vdd}
.ic v(xa.xc10.q)=0 v(xa.xc10.qb)={vdd} v(xa.xc11.q)=0 v(xa.xc11.qb)={vdd}
.ic v(xa.xc12.q)=0 v(xa.xc12.qb)={vdd} v(xa.xc13.q)=0 v(xa.xc13.qb)={vdd}
.ic v(xa.xc14.q)={vdd} v(xa.xc14.qb)=0 v(xa.xc15.q)=0 v(xa.xc15.qb)={vdd}
.ic v(xb.xc0.q)=0 v(xb.xc0.qb)={vdd} v(xb.xc1.q)=0 v(xb.xc1.qb)={vdd}
.ic v(xb.xc2.q)=0 v(xb.xc2.qb)={vdd} v(xb.xc3.q)=0 v(xb.xc3.qb)={vdd}
.ic v(xb.xc4.q)=0 v(xb.xc4.qb)={vdd} v(xb.xc5.q)=0 v(xb.xc5.qb)={vdd}
.ic v(xb.xc6.q)=0 v(xb.xc6.qb)={vdd} v(xb.xc7.q)=0 v(xb.xc7.qb)={vdd}
.ic v(xb.xc8.q)=0 v(xb.xc8.qb)={vdd} v(xb.xc9.q)=0 v(xb.xc9.qb)={vdd}
.ic v(xb.xc10.q)=0 v(xb.xc10.qb)={vdd} v(xb.xc11.q)=0 v(xb.xc11.qb)={vdd}
.ic v(xb.xc12.q)=0 v(xb.xc12.qb)={vdd} v(xb.xc13.q)=0 v(xb.xc13.qb)={vdd}
.ic v(xb.xc14.q)={vdd} v(xb.xc14.qb)=0 v(xb.xc15.q)={vdd} v(xb.xc15.qb)=0
.ic v(xr.xc0.q)=0 v(xr.xc0.qb)={vdd} v(xr.xc1.q)=0 v(xr.xc1.qb)={vdd}
.ic v(xr.xc2.q)=0 v(xr.xc2.qb)={vdd} v(xr.xc3.q)=0 v(xr.xc3.qb)={vdd}
.ic v(xr.xc4.q)=0 v(xr.xc4.qb)={vdd} v(xr.xc5.q)=0 v(xr.xc5.qb)={vdd}
.ic v(xr.xc6.q)=0 v(xr.xc6.qb)={vdd} v(xr.xc7.q)=0 v(xr.xc7.qb)={vdd}
.ic v(xr.xc8.q)=0 v(xr.xc8.qb)={vdd} v(xr.xc9.q)=0 v(xr.xc9.qb)={vdd}
.ic v(xr.xc10.q)=0 v(xr.xc10.qb)={vdd} v(xr.xc11.q)=0 v(xr.xc11.qb)={vdd}
.ic v(xr.xc12.q)=0 v(xr.xc12.qb)={vdd} v(xr.xc13.q)=0 v(xr.xc13.qb)={vdd}
.ic v(xr.xc14.q)={vdd} v(xr.xc14.qb)=0 v(xr.xc15.q)=0 v(xr.xc15.qb)={vdd}
.ic v(xst.q)=0 v(xst.qb)={vdd} v(xsw.q)=0 v(xsw.qb)={vdd}
.save v(xa.ml) v(xb.ml) v(xr.ml) v(m_a) v(m_b) v(m_r) v(vref) v(strobe) v(pre_b) v(sl15) v(slb15) v(slb14) v(vdd) i(vmls) i(vmlw)
.tran 5p 16n
.control
run
meas tran vddv find v(vdd) at=0.5n
let vh = vddv/2
let v95 = 0.95*vddv
meas tran vrefv find v(vref) at=1.05n
* STACK CURRENT AT VREF
meas tran ist avg i(vmls) from=2.0n to=3.0n
meas tran iwk avg i(vmlw) from=2.0n to=3.0n
let stack_ua = -ist*1e6
let weak_ua = -iwk*1e6
* CYCLE 1 KEY C000: DATA AND REPLICA BIT 15 VIA SL
meas tran tsl1 when v(sl15)=$&vh rise=1
meas tran ta1 when v(xa.ml)=$&vrefv fall=1
meas tran tr1 when v(xr.ml)=$&vrefv fall=1
let t_fall_ps = (ta1-tsl1)*1e12
let t_rep_ps = (tr1-tsl1)*1e12
let rep_margin_ps = (tr1-ta1)*1e12
meas tran ta09 when v(xa.ml)=0.9 fall=1
meas tran ta10 when v(xa.ml)=1.0 fall=1
let c_ml_ff = -ist*(ta09-ta10)/0.1*1e15
* CYCLE 2 KEY 4000: DATA BIT 15 VIA SLB
meas tran tslb2 when v(slb15)=$&vh rise=1
meas tran tb2 when v(xb.ml)=$&vrefv fall=1
let t_fall_slb_ps = (tb2-tslb2)*1e12
* CYCLE 3 KEY 0000: BIT 14 VIA SLB, DATA AND REPLICA
meas tran tslb3 when v(slb14)=$&vh rise=1
meas tran ta3 when v(xa.ml)=$&vrefv fall=2
meas tran tr3 when v(xr.ml)=$&vrefv fall=2
let t_fall_b14_ps = (ta3-tslb3)*1e12
let t_rep_b14_ps = (tr3-tslb3)*1e12
* FULL MATCH DROOP AND KICKBACK, ROW B CYCLE 1
meas tran tpre1 when v(pre_b)=$&vh rise=1
meas tran tstr1 when v(strobe)=$&vh rise=1
let tpre1e = tpre1+2.5e-9
let tstr1b = tstr1-0.3e-9
let tstr1e = tstr1+0.4e-9
meas tran vb0 find v(xb.ml) at=$&tpre1
meas tran vbmin min v(xb.ml) from=$&tpre1 to=$&tpre1e
meas tran vbs find v(xb.ml) at=$&tstr1b
meas tran vbk min v(xb.ml) from=$&tstr1b to=$&tstr1e
meas tran vbp max v(xb.ml) from=$&tstr1b to=$&tstr1e
meas tran vrs find v(vref) at=$&tstr1b
meas tran vrk min v(vref) from=$&tstr1b to=$&tstr1e
meas tran vrp max v(vref) from=$&tstr1b to=$&tstr1e
let ml_kick_up_mv = (vbp-vbs)*1e3
let vref_kick_up_mv = (vrp-vrs)*1e3
let ml_droop_mv = (vb0-vbmin)*1e3
let ml_kick_mv = (vbs-vbk)*1e3
let vref_kick_mv = (vrs-vrk)*1e3
let ml_vref_mv = (vbs-vrs)*1e3
* RESTORE OF ROW A AFTER CYCLE 1
meas tran tpf1 when v(pre_b)=$&vh fall=1
meas tran vamin find v(xa.ml) at=$&tpf1
meas tran trs when v(xa.ml)=$&v95 rise=1 td=$&tpf1
let restore_ps = (trs-tpf1)*1e12
let ml_low_mv = vamin*1e3
* SENSE DELAY: STROBE TO MATCH RISE, ROW A CYCLE 2
meas tran tstr2 when v(strobe)=$&vh rise=2
meas tran tma2 when v(m_a)=$&vh rise=1
let t_sense_ps = (tma2-tstr2)*1e12
* MATCH SAMPLED IN THE FOLLOWING PRECHARGE
meas tran a1 find v(m_a) at=5.5n
meas tran b1 find v(m_b) at=5.5n
meas tran r1 find v(m_r) at=5.5n
meas tran a2 find v(m_a) at=10.5n
meas tran b2 find v(m_b) at=10.5n
meas tran r2 find v(m_r) at=10.5n
meas tran a3 find v(m_a) at=15.5n
meas tran b3 find v(m_b) at=15.5n
meas tran r3 find v(m_r) at=15.5n
let match_errors = (a1 gt vh) + (b1 lt vh) + (r1 gt vh) + (a2 lt vh) + (b2 gt vh) + (r2 lt vh) + (a3 gt vh) + (b3 gt vh) + (r3 gt vh)
print stack_ua weak_ua t_fall_ps t_fall_slb_ps t_fall_b14_ps t_rep_ps t_rep_b14_ps rep_margin_ps c_ml_ff
print ml_droop_mv ml_kick_mv ml_kick_up_mv vref_kick_mv vref_kick_up_mv ml_vref_mv restore_ps ml_low_mv t_sense_ps match_errors
.endc
.end
