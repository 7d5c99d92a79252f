* Single-pole transconductor with the ports of invamp, its current set by rsupply
.subckt invamp IN OUT TRIM0 TRIM1 TRIM2 VDD VSS
gout OUT VSS IN VSS {gm}
rout OUT VSS {rout}
cin IN VSS 0.5p
rsupply VDD VSS {rsupply}
.ends
