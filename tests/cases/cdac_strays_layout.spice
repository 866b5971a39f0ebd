* cdac, strays in the range of the layout, nearly in proportion to the groups
.subckt cdac IP IN TOPP TOPN VCM VSS
X0 TOPP bot_p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X1 TOPN bot_n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Cw0 TOPN TOPP 2.6e-16
Cw1 TOPN bot_n1 2.59e-15
Cw2 TOPN bot_n2 2.58e-15
Cw3 TOPN bot_n3 3.95e-15
Cw4 TOPN bot_n4 3.88e-15
Cw5 TOPN bot_p4 2.4e-18
Cw6 TOPP bot_n3 2e-18
Cw7 TOPP bot_n4 7.3e-18
Cw8 TOPP bot_p1 2.59e-15
Cw9 TOPP bot_p2 2.58e-15
Cw10 TOPP bot_p3 3.95e-15
Cw11 TOPP bot_p4 3.88e-15
.ends cdac
