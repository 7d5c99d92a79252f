* Single-pole transconductor with the ports of invamp
.subckt invamp IN OUT TRIM0 TRIM1 TRIM2 VDD VSS
gout OUT VSS IN VSS {gm}
rout OUT VSS 200k
cin IN VSS 0.5p
rsupply VDD VSS 180k
.ends
