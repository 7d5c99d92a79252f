* Two-pole transconductor with the ports of invamp: a unity buffer with a pole
* at 1/(2 pi 1k cp) ahead of the single-pole output stage
.subckt invamp IN OUT TRIM0 TRIM1 TRIM2 VDD VSS
gbuffer VSS mid IN VSS 1m
rbuffer mid VSS 1k
cbuffer mid VSS {cp}
gout OUT VSS mid VSS {gm}
rout OUT VSS {rout}
cin IN VSS 0.5p
rsupply VDD VSS {rsupply}
.ends
