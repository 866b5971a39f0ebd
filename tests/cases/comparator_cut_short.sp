* comparator netlist cut short, with VSS and .ends lost
.subckt comparator INP INN CLK EN IBIAS OUTP OUTN VDD
Cinp INP VSS 20f
Cinn INN VSS 20f
Rpap pap VSS 100k
Rpan pan VSS 100k
