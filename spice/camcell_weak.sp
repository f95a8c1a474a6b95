.subckt camcell_weak WL BL BLB SL SLB ML VDD VSS
* STORAGE LATCH
XMP1 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum: access 1.33x, writable
XMP2 qb q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum: access 1.33x, writable
XMN1 q qb VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 $ 1.8x access: read stability
XMN2 qb q VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 $ 1.8x access: read stability
* ACCESS DEVICES
XMA1 BL WL q VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 $ 1.33x pull-up: write at sf
XMA2 BLB WL qb VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 $ 1.33x pull-up: write at sf
* COMPARE STACK SL AND NOT D
XMC1 ML qb n1 VSS sg13_lv_nmos w=0.20u l=0.26u ng=1 $ half camcell's 0.40u W, 2x L: half current (2x L alone 87%)
XMC2 n1 SL VSS VSS sg13_lv_nmos w=0.20u l=0.26u ng=1 $ half camcell's 0.40u W, 2x L: half current (2x L alone 87%)
* COMPARE STACK SLB AND D
XMC3 ML q n2 VSS sg13_lv_nmos w=0.20u l=0.26u ng=1 $ half camcell's 0.40u W, 2x L: half current (2x L alone 87%)
XMC4 n2 SLB VSS VSS sg13_lv_nmos w=0.20u l=0.26u ng=1 $ half camcell's 0.40u W, 2x L: half current (2x L alone 87%)
.ends
