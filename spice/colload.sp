.subckt colload BL BLB SL SLB VDD VSS
* ACCESS DEVICES OF 14 UNSELECTED CELLS
* Half of the cells hold 0 and half hold 1 at the access source, as a stored pattern would.
XMA1 BL VSS VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=7 $ 7 x camcell access 0.20u holding 0
XMA2 BL VSS VDD VSS sg13_lv_nmos w=1.40u l=0.13u ng=7 $ 7 x camcell access 0.20u holding 1
XMA3 BLB VSS VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=7 $ 7 x camcell access 0.20u holding 0
XMA4 BLB VSS VDD VSS sg13_lv_nmos w=1.40u l=0.13u ng=7 $ 7 x camcell access 0.20u holding 1
* SEARCH-LINE GATES OF 14 COMPARE STACKS
XMS1 VSS SL VSS VSS sg13_lv_nmos w=8.40u l=0.13u ng=14 $ 14 x camcell stack 0.60u
XMS2 VSS SLB VSS VSS sg13_lv_nmos w=8.40u l=0.13u ng=14 $ 14 x camcell stack 0.60u
* WIRE OF 14 DRAWN ROWS, KIT MIM AT 1.5 FF/UM2
* Extracted mlrow (signoff/mlrow.toml, layout d099671 and later): BL 5.3, BLB 5.5, SL 3.35 and
* SLB 3.38 fF a row, most of it coupling to the cell's own q and qb and the neighbour column,
* here lumped to VSS.
XCBL BL VSS cap_cmim w=7.05u l=7.05u $ 14 x 5.3 fF = 74 fF
XCBLB BLB VSS cap_cmim w=7.17u l=7.17u $ 14 x 5.5 fF = 77 fF
XCSL SL VSS cap_cmim w=5.60u l=5.60u $ 14 x 3.35 fF = 47 fF
XCSLB SLB VSS cap_cmim w=5.62u l=5.62u $ 14 x 3.38 fF = 47 fF
.ends
