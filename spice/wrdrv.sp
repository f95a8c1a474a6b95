.subckt wrdrv LAT_B D EVAL_W BL BLB VDD VSS
* BITLINE PRECHARGE AND EQUALISER, OFF ONLY WHILE THIS COLUMN WRITES
* Gated by wp, high with either pull-down gate, not by PRE_B: searches leave the bit lines at VDD,
* and PRE_B toggling 16 x 2.5 um of idle gates each cycle cost about 15 uW.
XMP0 BL wp VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ bitline back to 90 % in 0.16 ns at slow
XMP1 BLB wp VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ bitline back to 90 % in 0.16 ns at slow
XMP2 BL wp BLB VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ equaliser: half precharge, shares charge
* LOCAL LATCH CLOCK
XMP3 lat LAT_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ 2x n: balanced edge, small LAT_B load
XMN3 lat LAT_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum: drives two gates only
* DATA LATCH
XMN4 D lat dx VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ pass gate: overpowers off feedback
XMP4 D LAT_B dx VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ pass gate: full high level
XMP5 db dx VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ forward inverter: drives three gates
XMN5 db dx VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ forward inverter: drives three gates
XMP6 df1 db VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum: keeper only
XMP7 dx lat df1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum: feedback off when transparent
XMN7 dx LAT_B df0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum: feedback off when transparent
XMN6 df0 db VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum: keeper only
XMP8 dl db VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ true data: drives one NAND2 gate
XMN8 dl db VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ true data: drives one NAND2 gate
* BLB PULL-DOWN GATE, D=1
XMP9 gbn EVAL_W VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ pull-down off promptly with EVAL_W
XMP10 gbn dl VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ matches EVAL_W device
XMN9 gbn EVAL_W gb1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 2-stack: late input at output
XMN10 gb1 dl VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 2-stack: settled before EVAL_W
XMP11 gb gbn VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ drives 1 um pull-down gate
XMN11 gb gbn VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 $ half p: balanced
* BL PULL-DOWN GATE, D=0
XMP12 gln EVAL_W VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ pull-down off promptly with EVAL_W
XMP13 gln db VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ matches EVAL_W device
XMN12 gln EVAL_W gl1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 2-stack: late input at output
XMN13 gl1 db VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 2-stack: settled before EVAL_W
XMP14 gl gln VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ drives 1 um pull-down gate
XMN14 gl gln VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 $ half p: balanced
* PRECHARGE GATE: wp = NAND(gbn, gln), high while EVAL_W writes either value, low (precharge on)
* with the pull-downs off, as late as WL falls (same two gates after EVAL_W)
XMP17 wp gbn VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ precharge off as the pull-down turns on
XMP18 wp gln VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ precharge off as the pull-down turns on
XMN17 wp gbn wp1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 2-stack: 2.5 um of precharge gate
XMN18 wp1 gln VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 2-stack: 2.5 um of precharge gate
* WRITE PULL-DOWNS, ONE NMOS PER SIDE
XMN15 BLB gb VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 $ 5x cell access: good 0 on BLB at sf
XMN16 BL gl VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 $ 5x cell access: good 0 on BL at sf
.ends
