* camcell stack current, leakage and write check
Vdd vdd 0 {vdd}
* DIGITAL DRIVE
Vsl slin 0 pwl(0 0 0.2n 0 0.25n {vdd})
Xbsl sl slin vdd 0 sg13g2_buf_4
Vz zin 0 0
Xbz z zin vdd 0 sg13g2_buf_4
* ML HELD NEAR VREF THROUGH KIT RESISTOR
Vml mlsrc 0 {vref}
Xrml mlsrc ml 0 rsil w=1u l=1u
Xc1 0 0 0 sl z ml vdd 0 camcell
* FULL-MATCH LEAKAGE: D=1, SL=1, SLB=0
Vmlk mlksrc 0 {vdd}
Xrmlk mlksrc mlk 0 rsil w=1u l=1u
Xc2 0 0 0 sl z mlk vdd 0 camcell
* WEAK CELL
Vmlw mlwsrc 0 {vref}
Xrmlw mlwsrc mlw 0 rsil w=1u l=1u
Xc3 0 0 0 sl z mlw vdd 0 camcell_weak
* WRITE 0 INTO A 1: ONE NMOS PULL-DOWN ON BL
Vwl wlin 0 pwl(0 0 0.3n 0 0.35n {vdd})
Xbwl wl wlin vdd 0 sg13g2_buf_4
Xcbl bl 0 cap_cmim w=2.45u l=2.45u
Vblb blbsrc 0 {vdd}
Xrblb blbsrc blb 0 rsil w=1u l=1u
XMW bl wl 0 0 sg13_lv_nmos w=0.60u l=0.13u ng=1
Xc4 wl bl blb 0 0 vdd vdd 0 camcell
.ic v(bl)={vdd} v(xc4.q)={vdd} v(xc4.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)=0 v(xc3.qb)={vdd}
.tran 5p 1n
.control
run
meas tran ist avg i(vml) from=0.7n to=0.9n
meas tran ileak avg i(vmlk) from=0.7n to=0.9n
meas tran iweak avg i(vmlw) from=0.7n to=0.9n
let stack_ua = -ist*1e6
let leak_na = -ileak*1e9
let weak_ua = -iweak*1e6
meas tran tw trig v(wl) val=0.5 rise=1 targ v(xc4.qb) val=0.5 rise=1
let t_write_ps = tw*1e12
print stack_ua leak_na weak_ua t_write_ps
.endc
.end
