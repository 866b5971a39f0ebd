* cdac, strays for a hand calculation
.subckt cdac IP IN TOPP TOPN VCM VSS
X0 TOPP bot_p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X1 TOPN bot_n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Cw0 IP bot_p1 1.5e-15
Cw1 TOPN TOPP 2.5e-16
Cw2 TOPP VSS 4e-15
Cw3 TOPP bot_p1 1e-15
Cw4 TOPP bot_p2 2e-15
Cw5 TOPP bot_p3 3e-15
Cw6 TOPP bot_p4 4e-15
Cw7 TOPN bot_n1 1e-15
Cw8 TOPN bot_n2 2e-15
Cw9 TOPN bot_n3 3e-15
Cw10 TOPN bot_n4 4e-15
Cw11 TOPP bot_n1 5e-16
Cw12 TOPN bot_p1 5e-16
.ends cdac
