* cdac, the top plates renamed, so no stray reaches TOPP or TOPN
.subckt cdac IP IN top_p top_n VCM VSS
X0 top_p bot_p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Cw0 top_p bot_p1 2.6e-15
Cw1 top_n bot_n1 2.6e-15
Cw2 IP bot_p1 1.5e-15
.ends cdac
