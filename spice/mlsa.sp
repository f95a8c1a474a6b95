.subckt mlsa ML PRE_B STROBE VREF MATCH VDD VSS
* ML PRECHARGE
XMPC ML PRE_B VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 $ 30 fF restore < 1 ns at slow
* ML KEEPER
XMKN kg ML VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum: small ML load
XMKP kg ML VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum: small ML load
XMK ML kg VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 $ long L: under 1/5 stack at sf
* STROBE BUFFER
XMB1N sb STROBE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 $ fan-out 3: light STROBE pin
XMB1P sb STROBE VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ fan-out 3: light STROBE pin
XMB2N sd sb VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 $ fires tail after isolation opens
XMB2P sd sb VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=1 $ drives tail, dummies, resets
* INPUT ISOLATION: TRANSMISSION GATES
XMI1 g1 STROBE ML VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ 1 um: at 2 um offset sigma rose to 14.7 mV at sf (scratch study)
XMI2 g2 STROBE VREF VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ same as ML side: equal injection
XMN1 g1 sb ML VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 $ isolates an inverter after XMI1: fs read -11 mV (was -214; CI 8f36341, drawn)
XMN2 g2 sb VREF VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 $ same as ML side: equal injection
* HALF SWITCHES ON ML AND VREF
XMJ1 ML sb ML VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ half of XMI1: takes its injection back
XMJ2 VREF sb VREF VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ half of XMI2: takes its injection back
XMJN1 ML sd ML VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 $ half of XMN1: takes its sb edge back (ML kick 30 to 14 mV, scratch study)
XMJN2 VREF sd VREF VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 $ half of XMN2: VREF kick 4.6 to 2.1 mV (scratch study)
* GATE DUMMIES, SOURCE AND DRAIN ON DELAYED STROBE
XMD1 sd g1 sd VSS sg13_lv_nmos w=0.50u l=0.40u ng=1 $ 1/3 input: gate overshoot low, gain kept
XMD2 sd g2 sd VSS sg13_lv_nmos w=0.50u l=0.40u ng=1 $ 1/3 input: gate overshoot low, gain kept
* STRONGARM TAIL
XMT tail sd VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2 $ wide: fast first integration
* INPUT PAIR
XM1 x1 g1 tail VSS sg13_lv_nmos w=2.00u l=0.40u ng=1 $ 0.8 um2: offset sigma 9.7 mV at sf in CI 8f36341, drawn (limit 15)
XM2 x2 g2 tail VSS sg13_lv_nmos w=2.00u l=0.40u ng=1 $ 0.8 um2: offset sigma 9.7 mV at sf in CI 8f36341, drawn (limit 15)
* LATCH PAIRS
XM3 on op x1 VSS sg13_lv_nmos w=1.60u l=0.20u ng=1 $ 0.32 um2: latch term 0.6x of first cut
XM4 op on x2 VSS sg13_lv_nmos w=1.60u l=0.20u ng=1 $ 0.32 um2: latch term 0.6x of first cut
XM5 on op VDD VDD sg13_lv_pmos w=1.60u l=0.20u ng=1 $ 0.32 um2: latch term 0.6x of first cut
XM6 op on VDD VDD sg13_lv_pmos w=1.60u l=0.20u ng=1 $ 0.32 um2: latch term 0.6x of first cut
* RESET WHILE STROBE LOW
XMR1 on sd VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ reset in 2 ns, small load
XMR2 op sd VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ reset in 2 ns, small load
XMR3 x1 sd VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ clears x1 memory
XMR4 x2 sd VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ clears x2 memory
* NAND SR LATCH DRIVING MATCH
XMS1 MATCH on VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ drives buf_1 plus 10 fF in 50 ps
XMS2 MATCH qb VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ small: hold only
XMS3 MATCH qb s1 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 $ feedback on top: load free of state
XMS4 s1 on VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 $ input at VSS: same gate C both states
XMS5 qb op VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ as MATCH side: equal load on on, op
XMS6 qb MATCH VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ small: hold only
XMS7 qb MATCH s2 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 $ feedback on top: load free of state
XMS8 s2 op VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 $ as MATCH side: equal load on on, op
.ends
