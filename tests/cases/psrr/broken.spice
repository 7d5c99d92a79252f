* Amplifier whose device has no model
.subckt invamp IN OUT TRIM0 TRIM1 TRIM2 VDD VSS
mout OUT IN VSS VSS nomodel w=1u l=1u
rsupply VDD OUT 180k
.ends
