.subckt dline IN CODE3 CODE2 CODE1 CODE0 OUT VDD VSS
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
XMN1S n1 VDD VSS VSS sg13_lv_nmos w=1.20u l=1.00u ng=1 $ long-L starve: ~140 uA sets the step
* SWITCHED LOAD
XMPT0 x1 cb0 c0 VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 $ unit switch: RC ~20 ps above 0.7 V
XMC0 VSS c0 VSS VSS sg13_lv_nmos w=0.80u l=0.70u ng=1 $ unit load ~7 fF: one 48 ps step
XMPT1 x1 cb1 c1 VDD sg13_lv_pmos w=1.40u l=0.13u ng=2 $ weight 2: 2 unit fingers
XMC1 VSS c1 VSS VSS sg13_lv_nmos w=1.60u l=0.70u ng=2 $ weight 2: 2 unit fingers
XMPT2 x1 cb2 c2 VDD sg13_lv_pmos w=2.80u l=0.13u ng=4 $ weight 4: 4 unit fingers
XMC2 VSS c2 VSS VSS sg13_lv_nmos w=3.20u l=0.70u ng=4 $ weight 4: 4 unit fingers
XMPT3 x1 cb3 c3 VDD sg13_lv_pmos w=5.60u l=0.13u ng=8 $ weight 8: 8 unit fingers
XMC3 VSS c3 VSS VSS sg13_lv_nmos w=6.40u l=0.70u ng=8 $ weight 8: 8 unit fingers
* RESTORING INVERTER
XMP2 x2 x1 VDD VDD sg13_lv_pmos w=3.00u l=0.13u ng=3 $ 7:1 skew: trip ~0.7 V, drives 9 um nand
XMN2 x2 x1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 $ weak: resets x2 only
* AND WITH IN
XMPA1 nd x2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ nand: x2 falls only in reset
XMPA2 nd IN VDD VDD sg13_lv_pmos w=6.00u l=0.13u ng=6 $ nand: OUT falls fast after IN
XMNA1 nd x2 na VSS sg13_lv_nmos w=8.00u l=0.13u ng=8 $ nand stack: drives 46 um driver
XMNA2 na IN VSS VSS sg13_lv_nmos w=8.00u l=0.13u ng=8 $ nand stack: drives 46 um driver
* OUTPUT DRIVER
XMPO OUT nd VDD VDD sg13_lv_pmos w=32.00u l=0.13u ng=32 $ 17 SA strobes 0.47 pF: rise < 100 ps
XMNO OUT nd VSS VSS sg13_lv_nmos w=14.00u l=0.13u ng=14 $ 0.47 pF: OUT off before precharge
.ends
