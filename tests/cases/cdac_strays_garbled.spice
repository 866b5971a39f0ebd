* cdac, a capacitor whose value cannot be read
.subckt cdac IP IN TOPP TOPN VCM VSS
Cw0 TOPP bot_p1 2.6e-15
Cw1 TOPP bot_p2 2.6q-15
Cw2 TOPP bot_p3 3.75e-15
.ends cdac
