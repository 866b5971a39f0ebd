* an own subcircuit instantiated with m=2, which the multiplier check must flag
.SUBCKT inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
.ENDS
.SUBCKT top a y vdd vss
xinv1 a b vdd vss inv
xinv2 b y vdd vss inv m=2
.ENDS
