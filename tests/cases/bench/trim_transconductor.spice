* Single-pole transconductor whose gm follows the code on its TRIM pins,
* 4 uS + 100 uS a step of the code, its current set by rsupply
.subckt invamp IN OUT TRIM0 TRIM1 TRIM2 VDD VSS
bout OUT VSS i = (4u + 100u*(v(TRIM0,VSS) + 2*v(TRIM1,VSS) + 4*v(TRIM2,VSS))/v(VDD,VSS)) * v(IN,VSS)
rout OUT VSS {rout}
cin IN VSS 0.5p
rsupply VDD VSS {rsupply}
.ends
