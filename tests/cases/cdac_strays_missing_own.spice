* cdac, without the strays from TOPP to bot_p3 and from TOPN to bot_n2
.subckt cdac IP IN TOPP TOPN VCM VSS
Cw0 TOPP bot_p1 2.6e-15
Cw1 TOPP bot_p2 2.6e-15
Cw2 TOPP bot_p4 3.7e-15
Cw3 TOPP bot_n3 2e-18
Cw4 TOPN bot_n1 2.6e-15
Cw5 TOPN bot_n3 3.75e-15
Cw6 TOPN bot_n4 3.7e-15
.ends cdac
