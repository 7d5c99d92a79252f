* RC network of the settling check
r1 in out {resistance}
c1 out 0 {capacitance}
