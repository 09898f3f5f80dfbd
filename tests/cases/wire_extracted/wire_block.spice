* wire_block, extracted by Magic
.subckt wire_block P N B VDD VSS
X0 P b E VSS npn13g2 nx=1
X1 N b E VSS npn13g2 nx=1
X2 E VSS VSS rppd l=1u w=4u b=0
X3 P VSS cap_cmim l=5u w=5u
Cw0 P VSS 1.0e-14
Cw1 N VSS 1.2e-14
Cw2 N P 2.5e-15
Cw3 b E 4.0e-16
Cw4 P net_1_2 3.0e-16
Cw5 net_1_2 VSS 2.0e-16
Rfloat0 net_1_2 0 1e15
.ends wire_block
