* comparator, its preamplifier outputs unwired
.subckt comparator INP INN CLK EN IBIAS OUTP OUTN VDD VSS
Cw0 INP latp 1e-16
Cw1 latp INN 0.2f
Cw2 INP INN 7.5e-15
Cw7 latp latn 5.9e-15
.ends comparator
