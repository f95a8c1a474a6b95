* mlsa input offset: ML ramp of +-60 mV over 64 strobes at 200 MHz
Vdd vdd 0 {vdd}
* STROBE 200 MHZ THROUGH KIT BUFFER
Vstr str_in 0 pulse(0 {vdd} 2n 30p 30p 2.22n 5n)
Xbstr strobe str_in vdd 0 sg13g2_buf_4
* PRECHARGE HELD OFF THROUGH KIT BUFFER
Vpre preb_in 0 {vdd}
Xbpre pre_b preb_in vdd 0 sg13g2_buf_1
* ML RAMP: STIFF KIT RESISTOR, KEEPER DROP UNDER 0.1 MV
Vml mlsrc 0 pwl(0 {vref-0.06} 322n {vref+0.06})
Xrml mlsrc ml 0 rsil w=2u l=1u
* ML LOAD OF ONE ROW: 16 CELLS, WIRE, 30 FF
Xcml ml 0 cap_cmim w=4.47u l=4.47u
* VREF: 2 KOHM KIT RESISTOR, 4 PF KIT MIM
Vref vrefsrc 0 {vref}
Xrref vrefsrc vref 0 rppd w=1u l=7.5u
Xcref vref 0 cap_cmim w=51.6u l=51.6u
* SENSE AMPLIFIER UNDER TEST
xsa ml pre_b strobe vref match vdd 0 mlsa
* LOAD: KIT BUFFER INPUT PLUS 10 FF
Xld ld match vdd 0 sg13g2_buf_1
Xcld match 0 cap_cmim w=2.58u l=2.58u
.save v(ml) v(vref) v(strobe) v(match) v(vdd)
* Step at most 50 ps (ngspice took the 10 ps print step when none was given): 3 times less CPU;
* at typical 8 of 40 samples moved by one ramp step (1.9 mV), either way, as 7 did at 30 ps. At
* 100 ps one fast sample stopped with 'timestep too small' in the strobe buffer (build/exp14).
.tran 10p 323n 0 50p
.control
run
rusage time
meas tran vddv find v(vdd) at=1n
let vh = vddv/2
* FIRST STROBE MUST READ MISMATCH
meas tran m0 find v(match) at=4n
* FIRST 0 TO 1 FLIP OF MATCH AFTER THE FIRST STROBE
meas tran tflip when v(match)=$&vh rise=1 td=4n
let kk = floor((tflip-2e-9)/5e-9) + 1
meas tran tsk when v(strobe)=$&vh rise=$&kk
meas tran vmlk find v(ml) at=$&tsk
meas tran vrefk find v(vref) at=$&tsk
let offset_mv = (vmlk-vrefk)*1e3
if m0 < vh
  print offset_mv
else
  echo first strobe read match: offset below -60 mV, no figure
end
.endc
.end
