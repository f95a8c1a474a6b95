.subckt mlrep WL
+ BL15 BL14 BL13 BL12 BL11 BL10 BL9 BL8 BL7 BL6 BL5 BL4 BL3 BL2 BL1 BL0
+ BLB15 BLB14 BLB13 BLB12 BLB11 BLB10 BLB9 BLB8 BLB7 BLB6 BLB5 BLB4 BLB3 BLB2 BLB1 BLB0
+ SL15 SL14 SL13 SL12 SL11 SL10 SL9 SL8 SL7 SL6 SL5 SL4 SL3 SL2 SL1 SL0
+ SLB15 SLB14 SLB13 SLB12 SLB11 SLB10 SLB9 SLB8 SLB7 SLB6 SLB5 SLB4 SLB3 SLB2 SLB1 SLB0
+ PRE_B STROBE VREF MATCH VDD VSS
* CELLS, WEAK BITS 15 AND 14 FARTHEST
xc15 WL BL15 BLB15 SL15 SLB15 ml VDD VSS camcell_weak
xc14 WL BL14 BLB14 SL14 SLB14 ml VDD VSS camcell_weak
xc13 WL BL13 BLB13 SL13 SLB13 ml VDD VSS camcell
xc12 WL BL12 BLB12 SL12 SLB12 ml VDD VSS camcell
xc11 WL BL11 BLB11 SL11 SLB11 ml VDD VSS camcell
xc10 WL BL10 BLB10 SL10 SLB10 ml VDD VSS camcell
xc9 WL BL9 BLB9 SL9 SLB9 ml VDD VSS camcell
xc8 WL BL8 BLB8 SL8 SLB8 ml VDD VSS camcell
xc7 WL BL7 BLB7 SL7 SLB7 ml VDD VSS camcell
xc6 WL BL6 BLB6 SL6 SLB6 ml VDD VSS camcell
xc5 WL BL5 BLB5 SL5 SLB5 ml VDD VSS camcell
xc4 WL BL4 BLB4 SL4 SLB4 ml VDD VSS camcell
xc3 WL BL3 BLB3 SL3 SLB3 ml VDD VSS camcell
xc2 WL BL2 BLB2 SL2 SLB2 ml VDD VSS camcell
xc1 WL BL1 BLB1 SL1 SLB1 ml VDD VSS camcell
xc0 WL BL0 BLB0 SL0 SLB0 ml VDD VSS camcell
* SENSE AMPLIFIER
xsa ml PRE_B STROBE VREF MATCH VDD VSS mlsa
.ends
