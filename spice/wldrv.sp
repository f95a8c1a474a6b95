.subckt wldrv LAT_B SEL EVAL_W WL VDD VSS
* LOCAL LATCH CLOCK
XMP0 lat LAT_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ 2x n: balanced edge, small LAT_B load
XMN0 lat LAT_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum: drives two gates only
* SELECT LATCH
XMN1 SEL lat sx VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ pass gate: overpowers off feedback
XMP1 SEL LAT_B sx VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ pass gate: full high level
XMP2 sb sx VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ forward inverter: drives two gates
XMN2 sb sx VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ forward inverter: drives two gates
XMP3 sf1 sb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum: keeper only
XMP4 sx lat sf1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum: feedback off when transparent
XMN4 sx LAT_B sf0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum: feedback off when transparent
XMN3 sf0 sb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum: keeper only
XMP5 sl sb VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ true select: drives one NAND2 gate
XMN5 sl sb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ true select: drives one NAND2 gate
* WL GATE, EVAL_W NEXT TO OUTPUT
XMP6 wln EVAL_W VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ WL falls promptly with EVAL_W
XMP7 wln sl VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ matches EVAL_W device
XMN6 wln EVAL_W wa1 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 $ 2-stack: late input at output
XMN7 wa1 sl VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 $ 2-stack: settled before EVAL_W
* WL DRIVER
XMP8 WL wln VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=2 $ 32 access gates plus 10 fF: rise under 150 ps slow
XMN8 WL wln VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=1 $ over half p: prompt WL fall ends write
.ends
