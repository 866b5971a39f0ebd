* cdac with hand-set couplings onto its inputs and preamplifier outputs
.subckt cdac INP INN CLK EN IBIAS OUTP OUTN VDD VSS
X0 pan INP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1
X1 pap INN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1
Cw0 INP latp 1e-16
Cw1 latp INN 0.2f
Cw2 INP INN 7.5e-15
Cw3 pan pap 6fF
Cw4 pap xlat_xn 4e-16
Cw5 pan xlat_xp 0.3f
Cw6 INP
+ latp 0.05f $ a second piece of the same wire
Cw7 latp latn 5.9e-15
.ends cdac
