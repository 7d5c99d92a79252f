* clkgen port stub for deck tests
.subckt clkgen TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RST CLK PHI12 PHI34 PHI1 PHI2 PHI3 PHI4 VDD VSS
.ends clkgen
