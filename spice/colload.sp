.subckt colload BL BLB SL SLB VDD VSS
* ACCESS DEVICES OF 14 UNSELECTED CELLS
* Half of the cells hold 0 and half hold 1 at the access source, as a stored pattern would.
XMA1 BL VSS VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=7 $ 7 x camcell access 0.20u holding 0
XMA2 BL VSS VDD VSS sg13_lv_nmos w=1.40u l=0.13u ng=7 $ 7 x camcell access 0.20u holding 1
XMA3 BLB VSS VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=7 $ 7 x camcell access 0.20u holding 0
XMA4 BLB VSS VDD VSS sg13_lv_nmos w=1.40u l=0.13u ng=7 $ 7 x camcell access 0.20u holding 1
* SEARCH-LINE GATES OF 14 COMPARE STACKS
XMS1 VSS SL VSS VSS sg13_lv_nmos w=5.60u l=0.13u ng=14 $ 14 x camcell stack 0.40u
XMS2 VSS SLB VSS VSS sg13_lv_nmos w=5.60u l=0.13u ng=14 $ 14 x camcell stack 0.40u
* WIRE OF 14 DRAWN ROWS, KIT MIM AT 1.5 FF/UM2
* Extracted mlrow (signoff/mlrow.toml, camcell drawn by placement, 2.67 x 11.16 um; an inner
* column, bit 7): BL 2.76, BLB 2.75, SL 1.37 (Metal4) and SLB 1.33 (Metal5) fF a row, most of
* it coupling to the neighbour columns and the rails, here lumped to VSS.
XCBL BL VSS cap_cmim w=5.07u l=5.07u $ 14 x 2.76 fF = 38.6 fF
XCBLB BLB VSS cap_cmim w=5.07u l=5.07u $ 14 x 2.75 fF = 38.5 fF
XCSL SL VSS cap_cmim w=3.57u l=3.57u $ 14 x 1.37 fF = 19.2 fF
XCSLB SLB VSS cap_cmim w=3.53u l=3.53u $ 14 x 1.33 fF = 18.7 fF
.ends
