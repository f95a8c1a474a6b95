harness_pins case: the instance has one node fewer than the subcircuit has ports
.subckt pair A B CLK MATCH0 VDD VSS
.ends pair
Vsup vdd 0 1.2
Va A 0 0
Vb B 0 0
Vclk CLK 0 pulse(0 1.2 0 50p 50p 2.45n 5n)
Xdut A B CLK vdd 0 pair
.end
