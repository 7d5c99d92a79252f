* Linear amplifier with the ports of invamp and a known conductance from each supply to OUT
.subckt invamp IN OUT TRIM0 TRIM1 TRIM2 VDD VSS
gout OUT 0 IN 0 {gm}
rout OUT 0 {rout}
rvdd OUT VDD {1/gvdd}
rvss OUT VSS {1/gvss}
cin IN 0 0.5p
.ends
