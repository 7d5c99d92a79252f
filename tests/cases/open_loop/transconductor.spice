* Single-pole transconductor with the ports of invamp and its own input and feedthrough capacitance
.subckt invamp IN OUT TRIM0 TRIM1 TRIM2 VDD VSS
gout OUT VSS IN VSS {gm}
rout OUT VSS {rout}
cin IN VSS {cin}
rsupply VDD VSS 180k
.ends
