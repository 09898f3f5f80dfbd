* ==============================================================================
* hierarchy.spice -- two-level netlist for the walker
* ==============================================================================
.subckt pair C1 C2 B1 B2 E
XQ1 C1 B1 E 0 npn13G2
XQ2 C2 B2 mid 0 npn13G2
R2 mid E 10
.ends pair

.subckt core VDD VSS P N
xleft  P N inner_b1 inner_b2 tail pair
R1 VDD P 100
+ 
XQ3 P inner_b1
+ VSS VSS npn13G2 Nx=1
.ends core
