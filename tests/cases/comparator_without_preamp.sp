* comparator whose preamplifier outputs are not named pap and pan
.subckt comparator INP INN CLK EN IBIAS OUTP OUTN VDD VSS
Gout_p VSS out_p INP INN 17u
Gout_n VSS out_n INN INP 17u
Rout_p out_p VSS 100k
Rout_n out_n VSS 100k
Rp OUTP VSS 100k
Rn OUTN VSS 100k
.ends
