* invamp as its Verilog-A model, loaded by the osdi command of the run folder
.subckt invamp IN OUT TRIM0 TRIM1 TRIM2 VDD VSS
nmodel IN OUT TRIM0 TRIM1 TRIM2 VDD VSS invamp_model
.model invamp_model invamp
.ends invamp
