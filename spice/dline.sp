.subckt dline IN CODE3 CODE2 CODE1 CODE0 OUT VREF VDD VSS
* SWITCH GATE DRIVE
XMPI0 cb0 CODE0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ static code: minimum
XMNI0 cb0 CODE0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ static code: minimum
XMPI1 cb1 CODE1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ static code: minimum
XMNI1 cb1 CODE1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ static code: minimum
XMPI2 cb2 CODE2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ static code: minimum
XMNI2 cb2 CODE2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ static code: minimum
XMPI3 cb3 CODE3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ static code: minimum
XMNI3 cb3 CODE3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ static code: minimum
* STARVED STAGE
XMP1S p1 VSS VDD VDD sg13_lv_pmos w=4.00u l=0.30u ng=1 $ long-L starve: code 15 reset < 1 ns
XMP1 x1 IN p1 VDD sg13_lv_pmos w=2.00u l=0.13u ng=2 $ switch: small drop beside starve
XMN1 x1 IN n1 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 $ switch: small drop beside starve
XMN1S n1 VDD VSS VSS sg13_lv_nmos w=0.80u l=1.00u ng=1 $ long-L starve: steps 47-60 ps at typical; 1.2 um ran out of codes at fast
* SWITCHED LOAD
XMPT0 x1 cb0 c0 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ unit switch: 0.7 um shortened step 0-1, 1.4 um step 7-8
XMC0 VSS c0 VSS VSS sg13_lv_nmos w=0.80u l=0.70u ng=1 $ unit load ~7 fF: one step
XMPT1 x1 cb1 c1 VDD sg13_lv_pmos w=2.00u l=0.13u ng=2 $ weight 2: 2 unit fingers
XMC1 VSS c1 VSS VSS sg13_lv_nmos w=1.60u l=0.70u ng=2 $ weight 2: 2 unit fingers
XMPT2 x1 cb2 c2 VDD sg13_lv_pmos w=4.00u l=0.13u ng=4 $ weight 4: 4 unit fingers
XMC2 VSS c2 VSS VSS sg13_lv_nmos w=3.20u l=0.70u ng=4 $ weight 4: 4 unit fingers
XMPT3 x1 cb3 c3 VDD sg13_lv_pmos w=8.00u l=0.13u ng=8 $ weight 8: 8 unit fingers
XMC3 VSS c3 VSS VSS sg13_lv_nmos w=6.40u l=0.70u ng=8 $ weight 8: 8 unit fingers
* FIXED LOAD: TWO UNITS ALWAYS SWITCHED IN
* Code 0 starts two steps later, so that the calibrated code sits lower in the range; the base
* is built as the units are, so that it scales with the steps over the corners.
XMPTB x1 VSS cbs VDD sg13_lv_pmos w=2.00u l=0.13u ng=2 $ two unit switches held on: 3 units put code 15 at 1.45 ns at fs
XMCBS VSS cbs VSS VSS sg13_lv_nmos w=1.60u l=0.70u ng=2 $ two unit loads: calibrated code 12-15 at slow moved to 9-10
* COMPARATOR OF x1 WITH VREF: x1 FALLS BY THE MATCHLINE'S OWN SWING, VDD - VREF
* The mirror's output is x2 itself, the NAND's 9 um input: no small high-gain node between
* the pair and the NAND (see doc/design-failures.md, "A delay line that tracks the matchline swing").
XMCA xa x1 ct VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 $ x1 side pulls x2: 1 um with a 0.5 um tail gave step ratio 1.77
XMCG x2 IN xa VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 $ pair off x2 while IN low: x1 high and x2 held low drew 50 uA from da through the pair
XMCB da VREF ct VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 $ VREF side: equal to XMCA, trips at x1 = VREF
XMCT ct IN cs VSS sg13_lv_nmos w=4.00u l=0.13u ng=2 $ tail: current only while IN high; strong, so the pair wakes before code 0 trips (2 um at 0.30 gave step ratio 1.46)
XMCS cs nd VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=2 $ tail off once tripped (nd low); wide, little drop beside the tail
XMLA da da VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=1 $ mirror diode: da low impedance
XMLB x2 da VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=1 $ 1:1 mirror: x2 rises once x1 < VREF
XMLK x2 nd VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ holds x2 high once tripped, the tail being off
* x2 HELD LOW WHILE IN IS LOW (tail off, pair cut off x2 by XMCG)
XMRP inb IN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ IN inverse: minimum, drives one 0.3 um gate
XMRN inb IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ IN inverse: minimum, drives one 0.3 um gate
XMRD x2 inb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ reset: holds x2 low while IN is low
* AND WITH IN
XMPA1 nd x2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ nand: x2 falls only in reset
XMPA2 nd IN VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=4 $ nand: OUT falls fast after IN; 3 um left OUT at 0.12 V 0.6 ns after IN fell at slow
XMNA1 nd x2 na VSS sg13_lv_nmos w=8.00u l=0.13u ng=8 $ nand stack: x2 kept 9 um of gate, the comparator's load
XMNA2 na IN VSS VSS sg13_lv_nmos w=8.00u l=0.13u ng=8 $ nand stack: fast OUT rise at the trip
* OUTPUT DRIVER
XMPO OUT nd VDD VDD sg13_lv_pmos w=16.00u l=0.13u ng=16 $ 17 rows 11.8 fF each (extracted) + 20 fF: 0.22 pF; rise 127 ps in the typical array (32 um: 101)
XMNO OUT nd VSS VSS sg13_lv_nmos w=10.00u l=0.13u ng=10 $ 0.22 pF: OUT off before precharge; 7 um fell too slowly at slow
.ends
