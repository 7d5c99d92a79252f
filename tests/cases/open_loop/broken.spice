* Garbled amplifier netlist: the subcircuit ends before it begins
.ends
.subckt invamp IN OUT TRIM0 TRIM1 TRIM2 VDD VSS
gout OUT VSS IN VSS
