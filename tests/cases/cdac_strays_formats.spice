* cdac, the strays of cdac_strays_hand.spice in other forms
.subckt cdac IP IN TOPP TOPN VCM VSS
X0 TOPP bot_p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Cw0 bot_p1 TOPP 0.6f
Cw1 TOPP bot_p1 4e-16
Cw2 TOPP bot_p2 2fF
Cw3 bot_p3 topp 0.003p
Cw4 TOPP bot_p4 2.5e-15 $ first half
Cw5 bot_p4 TOPP
+ 1.5F
Cw6 TOPN bot_n1 1000a
Cw7 bot_n2 TOPN 2E-15
Cw8 TOPN bot_n3 3.0e-15
Cw9 TOPN bot_n4 .004pF
Cw10 bot_n1 TOPP 5e-16
Cw11 bot_p1 TOPN 0.2f
Cw12 TOPN bot_p1 0.3f
.ends cdac
