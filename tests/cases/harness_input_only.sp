harness_pins case: input B of the subcircuit reaches only another cell's input
.subckt pair A B CLK MATCH0 VDD VSS
.ends pair
Vsup sup 0 1.2
Xrsup sup vdd 0 rsil w=10u l=0.72u
Vin a_src 0 pulse(0 1.2 1n 50p 50p 2n 5n)
Xba A a_src vdd 0 sg13g2_buf_2
Xbb other B vdd 0 sg13g2_buf_2
Vclk CLK 0 pulse(0 1.2 0 50p 50p 2.45n 5n)
Xdut A B CLK MATCH0 vdd 0 pair
Xload load MATCH0 vdd 0 sg13g2_buf_1
.end
