.subckt phase CLK SE_L WE_L PRE_B EVAL_S EVAL_W LAT_B STR_EN VDD VSS
* DELAY CHAIN
XMPD1 dl1 CLK VDD VDD sg13_lv_pmos w=0.60u l=0.16u ng=1 $ sets 50 ps non-overlap at fast
XMND1 dl1 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.16u ng=1 $ sets 50 ps non-overlap at fast
XMPD2 cd1 dl1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ tap 1: drives two nand3
XMND2 cd1 dl1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 $ tap 1: drives two nand3
XMPD3 dl3 cd1 VDD VDD sg13_lv_pmos w=0.60u l=0.20u ng=1 $ long-L delay stage
XMND3 dl3 cd1 VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1 $ long-L delay stage
XMPD4 dl4 dl3 VDD VDD sg13_lv_pmos w=0.60u l=0.20u ng=1 $ long-L delay stage
XMND4 dl4 dl3 VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1 $ long-L delay stage
XMPD5 dl5 dl4 VDD VDD sg13_lv_pmos w=0.60u l=0.20u ng=1 $ long-L delay stage
XMND5 dl5 dl4 VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1 $ long-L delay stage
XMPD6 cd2 dl5 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ tap 2: precharge fall delay
XMND6 cd2 dl5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ tap 2: precharge fall delay
* PRECHARGE AND LATCH WINDOW
XMPR1 pr1 CLK VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=4 $ nor: PRE_B fall, late is safe
XMPR2 pn cd2 pr1 VDD sg13_lv_pmos w=4.00u l=0.13u ng=4 $ nor: PRE_B fall, late is safe
XMNR1 pn CLK VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=3 $ nor: fast rise of PRE_B, LAT_B
XMNR2 pn cd2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 $ nor: holds window after clk falls
* INPUT LATCHES
XMPLI lati pn VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ latch enable: 4 small gates
XMNLI lati pn VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 $ latch enable: 4 small gates
XMNSG sa pn SE_L VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ pass: overdrives feedback
XMPSG sa lati SE_L VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ pass: overdrives feedback
XMPSI sqb sa VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ storage inverter
XMNSI sqb sa VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ storage inverter
XMPSF1 sf1 sqb VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ weak feedback
XMPSF2 sa pn sf1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ feedback on when closed
XMNSF2 sa lati sf2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ feedback on when closed
XMNSF1 sf2 sqb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ weak feedback
XMNWG wa pn WE_L VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ pass: overdrives feedback
XMPWG wa lati WE_L VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ pass: overdrives feedback
XMPWI wqb wa VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ storage inverter
XMNWI wqb wa VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ storage inverter
XMPWF1 wf1 wqb VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ weak feedback
XMPWF2 wa pn wf1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ feedback on when closed
XMNWF2 wa lati wf2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ feedback on when closed
XMNWF1 wf2 wqb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ weak feedback
XMPWQ wq wqb VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ true we: two gates
XMNWQ wq wqb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ true we: two gates
* WRITE PRIORITY
XMPP1 pp1 sqb VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ nor: static, settled in low phase
XMPP2 sew wq pp1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ nor: static, settled in low phase
XMNP1 sew sqb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ nor: static
XMNP2 sew wq VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ nor: static
* EVALUATE GATES
XMPES1 esn CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ nand3: fast rise when clk falls
XMPES2 esn cd1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ nand3: cd1 low only in low phase
XMPES3 esn sew VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ nand3: static input
XMNES1 esn CLK es1 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 $ nand3 stack: drives 2.4 um
XMNES2 es1 cd1 es2 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 $ nand3 stack: drives 2.4 um
XMNES3 es2 sew VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 $ nand3 stack: drives 2.4 um
XMPEW1 ewn CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ nand3: fast rise when clk falls
XMPEW2 ewn cd1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ nand3: cd1 low only in low phase
XMPEW3 ewn wq VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ nand3: static input
XMNEW1 ewn CLK ew1 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 $ nand3 stack: drives 1.5 um
XMNEW2 ew1 cd1 ew2 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 $ nand3 stack: drives 1.5 um
XMNEW3 ew2 wq VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 $ nand3 stack: drives 1.5 um
* PRE_B DRIVER
XMPPA pba pn VDD VDD sg13_lv_pmos w=3.00u l=0.13u ng=3 $ skewed: fast rise; at 1.5 um PRE_B rose 37 ps before EVAL at fast
XMNPA pba pn VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 $ skewed: slow edge not timed
XMPPB pbb pba VDD VDD sg13_lv_pmos w=3.00u l=0.13u ng=3 $ skewed: slow edge not timed
XMNPB pbb pba VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=4 $ skewed: fast fall
XMPPC PRE_B pbb VDD VDD sg13_lv_pmos w=14.00u l=0.13u ng=14 $ 17 rows 4.6 fF each (extracted), 79 fF: 50 ps before EVAL at fast, with margin
XMNPC PRE_B pbb VSS VSS sg13_lv_nmos w=7.00u l=0.13u ng=7 $ 79 fF: edge < 150 ps slow
* LAT_B DRIVER
XMPLA lba pn VDD VDD sg13_lv_pmos w=3.00u l=0.13u ng=3 $ skewed: fast rise
XMNLA lba pn VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 $ skewed: slow edge not timed
XMPLB lbb lba VDD VDD sg13_lv_pmos w=3.50u l=0.13u ng=4 $ skewed: slow edge not timed
XMNLB lbb lba VSS VSS sg13_lv_nmos w=4.50u l=0.13u ng=5 $ skewed: fast fall
XMPLC LAT_B lbb VDD VDD sg13_lv_pmos w=12.00u l=0.13u ng=12 $ 16 sldrv 2.0 + 16 wrdrv 1.4 + 17 wldrv 1.4 fF, 80 fF: 50 ps before EVAL at fast
XMNLC LAT_B lbb VSS VSS sg13_lv_nmos w=6.00u l=0.13u ng=6 $ 80 fF: edge < 150 ps slow
* EVAL_S DRIVER
XMPSA esa esn VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ taper x3
XMNSA esa esn VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 $ taper x3
XMPSB esb esa VDD VDD sg13_lv_pmos w=3.00u l=0.13u ng=3 $ taper x4
XMNSB esb esa VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=2 $ taper x4
XMPSC EVAL_S esb VDD VDD sg13_lv_pmos w=10.00u l=0.13u ng=10 $ 16 sldrv 7.0 fF, 113 fF: edge < 150 ps slow
XMNSC EVAL_S esb VSS VSS sg13_lv_nmos w=5.00u l=0.13u ng=5 $ 113 fF: edge < 150 ps slow
* STR_EN DRIVER
XMPTA sta esn VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ taper x3, own path
XMNTA sta esn VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ taper x3, own path
XMPTB stb sta VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 $ taper x3
XMNTB stb sta VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 $ taper x3
XMPTC STR_EN stb VDD VDD sg13_lv_pmos w=5.00u l=0.13u ng=5 $ dline input ~15 fF: sharp edge
XMNTC STR_EN stb VSS VSS sg13_lv_nmos w=2.50u l=0.13u ng=2 $ dline input ~15 fF: sharp edge
* EVAL_W DRIVER
XMPWA ewa ewn VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ taper x3
XMNWA ewa ewn VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 $ taper x3
XMPWB ewb ewa VDD VDD sg13_lv_pmos w=3.00u l=0.13u ng=3 $ taper x4
XMNWB ewb ewa VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=2 $ taper x4
XMPWC EVAL_W ewb VDD VDD sg13_lv_pmos w=12.00u l=0.13u ng=12 $ 16 wrdrv 3.8 + 17 wldrv 2.3 fF, 100 fF: edge < 150 ps slow
XMNWC EVAL_W ewb VSS VSS sg13_lv_nmos w=6.00u l=0.13u ng=6 $ 100 fF: edge < 150 ps slow
.ends
