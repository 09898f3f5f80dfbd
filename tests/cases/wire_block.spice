* ==============================================================================
* wire_block.spice -- small block for the wire-load tests
* ==============================================================================
.subckt wire_block P N B VDD VSS
xqp   P     B     E     VSS  npn13G2
xqn   N     B     E     VSS  npn13G2
xre   E     VSS   VSS   rppd      w=4u  l=1u   $ 25 ohm
xcp   P     VSS   cap_cmim  w=5u  l=5u
.ends wire_block
