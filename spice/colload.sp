.subckt colload BL BLB SL SLB VDD VSS
* ACCESS DEVICES OF 14 UNSELECTED CELLS
* Half of the cells hold 0 and half hold 1 at the access source, as a stored pattern would.
XMA1 BL VSS VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=7 $ 7 x camcell access 0.20u holding 0
XMA2 BL VSS VDD VSS sg13_lv_nmos w=1.40u l=0.13u ng=7 $ 7 x camcell access 0.20u holding 1
XMA3 BLB VSS VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=7 $ 7 x camcell access 0.20u holding 0
XMA4 BLB VSS VDD VSS sg13_lv_nmos w=1.40u l=0.13u ng=7 $ 7 x camcell access 0.20u holding 1
* SEARCH-LINE GATES OF 14 COMPARE STACKS
XMS1 VSS SL VSS VSS sg13_lv_nmos w=4.20u l=0.13u ng=14 $ 14 x camcell stack 0.30u
XMS2 VSS SLB VSS VSS sg13_lv_nmos w=4.20u l=0.13u ng=14 $ 14 x camcell stack 0.30u
.ends
