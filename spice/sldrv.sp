.subckt sldrv LAT_B KEY MASK EVAL_S SL SLB VDD VSS
* LOCAL LATCH CLOCK
XMP0 lat LAT_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ 2x n: balanced edge, small LAT_B load
XMN0 lat LAT_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum: drives four gates only
* KEY LATCH
XMN1 KEY lat kx VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ pass gate: overpowers off feedback
XMP1 KEY LAT_B kx VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ pass gate: full high level
XMP2 kb kx VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ forward inverter: drives three gates
XMN2 kb kx VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ forward inverter: drives three gates
XMP3 kf1 kb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum: keeper only
XMP4 kx lat kf1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum: feedback off when transparent
XMN4 kx LAT_B kf0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum: feedback off when transparent
XMN3 kf0 kb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum: keeper only
XMP5 kl kb VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ true key: drives one NAND3 gate
XMN5 kl kb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ true key: drives one NAND3 gate
* MASK LATCH
XMN6 MASK lat mx VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ pass gate: overpowers off feedback
XMP6 MASK LAT_B mx VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ pass gate: full high level
XMP7 mb mx VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ forward inverter: both NAND3s and keeper
XMN7 mb mx VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ forward inverter: both NAND3s and keeper
XMP8 mf1 mb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum: keeper only
XMP9 mx lat mf1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum: feedback off when transparent
XMN9 mx LAT_B mf0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum: feedback off when transparent
XMN8 mf0 mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum: keeper only
* SL GATE, EVAL_S NEXT TO OUTPUT
XMP11 sln EVAL_S VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ quick fall of the line when EVAL_S falls
XMP12 sln kl VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ as the EVAL_S device: R1 symmetry
XMP13 sln mb VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ as the EVAL_S device: R1 symmetry
XMN11 sln EVAL_S sa1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 3-stack, late input at output: 2x p for a 1.2 um driver gate
XMN12 sa1 kl sa2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 3-stack: settled before EVAL_S
XMN13 sa2 mb VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 3-stack: settled before EVAL_S
* SLB GATE, IDENTICAL TO SL GATE
XMP14 slbn EVAL_S VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ quick fall of the line when EVAL_S falls
XMP15 slbn kb VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ as the EVAL_S device: R1 symmetry
XMP16 slbn mb VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ as the EVAL_S device: R1 symmetry
XMN14 slbn EVAL_S sb1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 3-stack, late input at output: 2x p for a 1.2 um driver gate
XMN15 sb1 kb sb2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 3-stack: settled before EVAL_S
XMN16 sb2 mb VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 3-stack: settled before EVAL_S
* SL DRIVER
XMP17 SL sln VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 $ 17 compare gates + 23 fF drawn wire: 360 ps rise at slow (halved: 15 % less energy)
XMN17 SL sln VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ half p: fall as fast as rise
* SLB DRIVER, IDENTICAL TO SL DRIVER
XMP18 SLB slbn VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 $ 17 compare gates + 23 fF drawn wire: 360 ps rise at slow (halved: 15 % less energy)
XMN18 SLB slbn VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ half p: fall as fast as rise
.ends
