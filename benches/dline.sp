dline bench: one delay line on 17 sense amplifiers, code stepped 15 then 0 to 15 over 17 strobes

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* IN: 200 MHZ, 50 PS SOURCE, TWO KIT BUFFERS LIKE STR_EN
Vin src 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
Xb1 inb src vdd vss sg13g2_buf_2
Xb2 in inb vdd vss sg13g2_buf_8

* CODE: BINARY COUNT 15, 0, 1 ... 15, STEPS 1 NS AFTER IN FALLS
Vc0 cs0 0 pulse({vdd} 0 4n 50p 50p 4.95n 10n)
Xbc0 code0 cs0 vdd vss sg13g2_buf_1
Vc1 cs1 0 pulse({vdd} 0 4n 50p 50p 9.95n 20n)
Xbc1 code1 cs1 vdd vss sg13g2_buf_1
Vc2 cs2 0 pulse({vdd} 0 4n 50p 50p 19.95n 40n)
Xbc2 code2 cs2 vdd vss sg13g2_buf_1
Vc3 cs3 0 pulse({vdd} 0 4n 50p 50p 39.95n 80n)
Xbc3 code3 cs3 vdd vss sg13g2_buf_1

* DUT
Xd in code3 code2 code1 code0 out vref vdd_dl vss dline
* the delay line's own supply current, read through a 0 V source
Vidl vdd vdd_dl 0

* OUT LOAD: 17 SENSE AMPLIFIERS PLUS 20 FF WIRE
Xcw out vss cap_cmim w=3.65u l=3.65u
* PRE_B HELD HIGH THROUGH KIT BUFFER
Vpre preb_in 0 {vdd}
Xbpre pre_b preb_in vdd vss sg13g2_buf_1
* VREF: 2 KOHM KIT RESISTOR, 4 PF KIT MIM
Vref vrefsrc 0 {vref}
Xrref vrefsrc vref vss rppd w=1u l=7.5u
Xcref vref vss cap_cmim w=51.6u l=51.6u
* THE 17 SENSE AMPLIFIERS AS ONE INSTANCE WITH m=17: the same load on OUT, PRE_B and VREF at a
* seventeenth of the device evaluations (ngspice multiplies every transistor, plain capacitor and
* kit resistor of an instance; the kit's cap_cmim takes no m). Their matchline is one node held
* near VDD by the 17 kit resistors, MATCH into 17 kit buffers.
Xrml vdd ml vss rppd w=1u l=2u m=17
Xsa ml pre_b out vref m vdd vss mlsa m=17
Xlm lm m vdd vss sg13g2_buf_1 m=17

.save v(in) v(out) v(vdd) v(code0) v(code3) i(Vidl)
.tran 50p 85.5n

.control
run
rusage time
* LEVELS
meas tran vdd_v find v(vdd) at=0.4n
let vh = vdd_v*0.5
let v10 = vdd_v*0.1
let v90 = vdd_v*0.9
* DELAY PER CODE: CODE K ON STROBE K+1, OUT RISE K+2
let d0 = -1
meas tran d0 trig v(in) val=$&vh rise=2 targ v(out) val=$&vh rise=2
let d1 = -1
meas tran d1 trig v(in) val=$&vh rise=3 targ v(out) val=$&vh rise=3
let d2 = -1
meas tran d2 trig v(in) val=$&vh rise=4 targ v(out) val=$&vh rise=4
let d3 = -1
meas tran d3 trig v(in) val=$&vh rise=5 targ v(out) val=$&vh rise=5
let d4 = -1
meas tran d4 trig v(in) val=$&vh rise=6 targ v(out) val=$&vh rise=6
let d5 = -1
meas tran d5 trig v(in) val=$&vh rise=7 targ v(out) val=$&vh rise=7
let d6 = -1
meas tran d6 trig v(in) val=$&vh rise=8 targ v(out) val=$&vh rise=8
let d7 = -1
meas tran d7 trig v(in) val=$&vh rise=9 targ v(out) val=$&vh rise=9
let d8 = -1
meas tran d8 trig v(in) val=$&vh rise=10 targ v(out) val=$&vh rise=10
let d9 = -1
meas tran d9 trig v(in) val=$&vh rise=11 targ v(out) val=$&vh rise=11
let d10 = -1
meas tran d10 trig v(in) val=$&vh rise=12 targ v(out) val=$&vh rise=12
let d11 = -1
meas tran d11 trig v(in) val=$&vh rise=13 targ v(out) val=$&vh rise=13
let d12 = -1
meas tran d12 trig v(in) val=$&vh rise=14 targ v(out) val=$&vh rise=14
let d13 = -1
meas tran d13 trig v(in) val=$&vh rise=15 targ v(out) val=$&vh rise=15
let d14 = -1
meas tran d14 trig v(in) val=$&vh rise=16 targ v(out) val=$&vh rise=16
let d15 = -1
meas tran d15 trig v(in) val=$&vh rise=17 targ v(out) val=$&vh rise=17
* RECOVERY: CODE 15 FROM DC ON STROBE 0
let d15a = -1
meas tran d15a trig v(in) val=$&vh rise=1 targ v(out) val=$&vh rise=1
* OUT EDGES AND FALL DELAY, CODES 0 AND 15
let tr0 = -1
meas tran tr0 trig v(out) val=$&v10 rise=2 targ v(out) val=$&v90 rise=2
let tr15 = -1
meas tran tr15 trig v(out) val=$&v10 rise=17 targ v(out) val=$&v90 rise=17
let tf0 = -1
meas tran tf0 trig v(in) val=$&vh fall=2 targ v(out) val=$&vh fall=2
let tf15 = -1
meas tran tf15 trig v(in) val=$&vh fall=17 targ v(out) val=$&vh fall=17
* OUT HIGH LATE IN EACH HIGH PHASE, LOW LATE IN EACH LOW PHASE
let nbad = 0
let hi0 = -1
meas tran hi0 min v(out) from=2.3n to=2.9n
if hi0 < v90
  let nbad = nbad + 1
end
let lo0 = 2
meas tran lo0 max v(out) from=3.6n to=5.4n
if lo0 > v10
  let nbad = nbad + 1
end
let hi1 = -1
meas tran hi1 min v(out) from=7.3n to=7.9n
if hi1 < v90
  let nbad = nbad + 1
end
let lo1 = 2
meas tran lo1 max v(out) from=8.6n to=10.4n
if lo1 > v10
  let nbad = nbad + 1
end
let hi2 = -1
meas tran hi2 min v(out) from=12.3n to=12.9n
if hi2 < v90
  let nbad = nbad + 1
end
let lo2 = 2
meas tran lo2 max v(out) from=13.6n to=15.4n
if lo2 > v10
  let nbad = nbad + 1
end
let hi3 = -1
meas tran hi3 min v(out) from=17.3n to=17.9n
if hi3 < v90
  let nbad = nbad + 1
end
let lo3 = 2
meas tran lo3 max v(out) from=18.6n to=20.4n
if lo3 > v10
  let nbad = nbad + 1
end
let hi4 = -1
meas tran hi4 min v(out) from=22.3n to=22.9n
if hi4 < v90
  let nbad = nbad + 1
end
let lo4 = 2
meas tran lo4 max v(out) from=23.6n to=25.4n
if lo4 > v10
  let nbad = nbad + 1
end
let hi5 = -1
meas tran hi5 min v(out) from=27.3n to=27.9n
if hi5 < v90
  let nbad = nbad + 1
end
let lo5 = 2
meas tran lo5 max v(out) from=28.6n to=30.4n
if lo5 > v10
  let nbad = nbad + 1
end
let hi6 = -1
meas tran hi6 min v(out) from=32.3n to=32.9n
if hi6 < v90
  let nbad = nbad + 1
end
let lo6 = 2
meas tran lo6 max v(out) from=33.6n to=35.4n
if lo6 > v10
  let nbad = nbad + 1
end
let hi7 = -1
meas tran hi7 min v(out) from=37.3n to=37.9n
if hi7 < v90
  let nbad = nbad + 1
end
let lo7 = 2
meas tran lo7 max v(out) from=38.6n to=40.4n
if lo7 > v10
  let nbad = nbad + 1
end
let hi8 = -1
meas tran hi8 min v(out) from=42.3n to=42.9n
if hi8 < v90
  let nbad = nbad + 1
end
let lo8 = 2
meas tran lo8 max v(out) from=43.6n to=45.4n
if lo8 > v10
  let nbad = nbad + 1
end
let hi9 = -1
meas tran hi9 min v(out) from=47.3n to=47.9n
if hi9 < v90
  let nbad = nbad + 1
end
let lo9 = 2
meas tran lo9 max v(out) from=48.6n to=50.4n
if lo9 > v10
  let nbad = nbad + 1
end
let hi10 = -1
meas tran hi10 min v(out) from=52.3n to=52.9n
if hi10 < v90
  let nbad = nbad + 1
end
let lo10 = 2
meas tran lo10 max v(out) from=53.6n to=55.4n
if lo10 > v10
  let nbad = nbad + 1
end
let hi11 = -1
meas tran hi11 min v(out) from=57.3n to=57.9n
if hi11 < v90
  let nbad = nbad + 1
end
let lo11 = 2
meas tran lo11 max v(out) from=58.6n to=60.4n
if lo11 > v10
  let nbad = nbad + 1
end
let hi12 = -1
meas tran hi12 min v(out) from=62.3n to=62.9n
if hi12 < v90
  let nbad = nbad + 1
end
let lo12 = 2
meas tran lo12 max v(out) from=63.6n to=65.4n
if lo12 > v10
  let nbad = nbad + 1
end
let hi13 = -1
meas tran hi13 min v(out) from=67.3n to=67.9n
if hi13 < v90
  let nbad = nbad + 1
end
let lo13 = 2
meas tran lo13 max v(out) from=68.6n to=70.4n
if lo13 > v10
  let nbad = nbad + 1
end
let hi14 = -1
meas tran hi14 min v(out) from=72.3n to=72.9n
if hi14 < v90
  let nbad = nbad + 1
end
let lo14 = 2
meas tran lo14 max v(out) from=73.6n to=75.4n
if lo14 > v10
  let nbad = nbad + 1
end
let hi15 = -1
meas tran hi15 min v(out) from=77.3n to=77.9n
if hi15 < v90
  let nbad = nbad + 1
end
let lo15 = 2
meas tran lo15 max v(out) from=78.6n to=80.4n
if lo15 > v10
  let nbad = nbad + 1
end
let hi16 = -1
meas tran hi16 min v(out) from=82.3n to=82.9n
if hi16 < v90
  let nbad = nbad + 1
end
let lo16 = 2
meas tran lo16 max v(out) from=83.6n to=85.4n
if lo16 > v10
  let nbad = nbad + 1
end
* CHECKS: EVERY MEAS MUST EXIST AND BE POSITIVE
if d0 <= 0
  let nbad = nbad + 1
end
if d1 <= 0
  let nbad = nbad + 1
end
if d2 <= 0
  let nbad = nbad + 1
end
if d3 <= 0
  let nbad = nbad + 1
end
if d4 <= 0
  let nbad = nbad + 1
end
if d5 <= 0
  let nbad = nbad + 1
end
if d6 <= 0
  let nbad = nbad + 1
end
if d7 <= 0
  let nbad = nbad + 1
end
if d8 <= 0
  let nbad = nbad + 1
end
if d9 <= 0
  let nbad = nbad + 1
end
if d10 <= 0
  let nbad = nbad + 1
end
if d11 <= 0
  let nbad = nbad + 1
end
if d12 <= 0
  let nbad = nbad + 1
end
if d13 <= 0
  let nbad = nbad + 1
end
if d14 <= 0
  let nbad = nbad + 1
end
if d15 <= 0
  let nbad = nbad + 1
end
if d15a <= 0
  let nbad = nbad + 1
end
if tr0 <= 0
  let nbad = nbad + 1
end
if tr15 <= 0
  let nbad = nbad + 1
end
if tf0 <= 0
  let nbad = nbad + 1
end
if tf15 <= 0
  let nbad = nbad + 1
end
let meas_failures = nbad
print meas_failures
if nbad = 0
  let delay_code0_ps = d0*1e12
  print delay_code0_ps
  let delay_code1_ps = d1*1e12
  print delay_code1_ps
  let delay_code2_ps = d2*1e12
  print delay_code2_ps
  let delay_code3_ps = d3*1e12
  print delay_code3_ps
  let delay_code4_ps = d4*1e12
  print delay_code4_ps
  let delay_code5_ps = d5*1e12
  print delay_code5_ps
  let delay_code6_ps = d6*1e12
  print delay_code6_ps
  let delay_code7_ps = d7*1e12
  print delay_code7_ps
  let delay_code8_ps = d8*1e12
  print delay_code8_ps
  let delay_code9_ps = d9*1e12
  print delay_code9_ps
  let delay_code10_ps = d10*1e12
  print delay_code10_ps
  let delay_code11_ps = d11*1e12
  print delay_code11_ps
  let delay_code12_ps = d12*1e12
  print delay_code12_ps
  let delay_code13_ps = d13*1e12
  print delay_code13_ps
  let delay_code14_ps = d14*1e12
  print delay_code14_ps
  let delay_code15_ps = d15*1e12
  print delay_code15_ps
  compose dv values $&d0 $&d1 $&d2 $&d3 $&d4 $&d5 $&d6 $&d7 $&d8 $&d9 $&d10 $&d11 $&d12 $&d13 $&d14 $&d15
  let st = dv[1,15] - dv[0,14]
  let step_min_ps = vecmin(st)*1e12
  let step_max_ps = vecmax(st)*1e12
  * non-monotonic line: ratio forced large
  let smin = step_min_ps
  if smin < 1
    let smin = 1
  end
  let step_ratio = step_max_ps/smin
  let range_min_ns = d0*1e9
  let range_max_ns = d15*1e9
  let out_rise_ps = tr0*1e12
  if tr15 > tr0
    let out_rise_ps = tr15*1e12
  end
  let fall_delay_ps = tf0*1e12
  if tf15 > tf0
    let fall_delay_ps = tf15*1e12
  end
  let recovery_ps = abs(d15 - d15a)*1e12
  print step_min_ps
  print step_max_ps
  print step_ratio
  print range_min_ns
  print range_max_ns
  print out_rise_ps
  print fall_delay_ps
  print recovery_ps
end
* THE DELAY LINE'S OWN SUPPLY: average over the 16 code cycles, and late in a low phase (idle)
meas tran i_dline avg i(Vidl) from=5n to=85n
meas tran i_idle avg i(Vidl) from=4.5n to=5n
let dline_power_uw = i_dline*vdd_v*1e6
let dline_idle_uw = i_idle*vdd_v*1e6
print dline_power_uw dline_idle_uw
.endc
.end
