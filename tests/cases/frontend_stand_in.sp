* stand-in for the front end: the cdac and comparator stand-ins on one pair of top plates

.include levels_cdac.sp
.include fake_comparator.sp

* The real comparator loads each top plate with about 90 fF and has no systematic offset.
.param cmp_cin=90f cmp_offset=0

.subckt phase_frontend IP IN QP QN VCM
+ SEL_1_VCM SEL_1_IPOS SEL_1_INEG SEL_1_QPOS SEL_1_QNEG SEL_2_VCM SEL_2_IPOS SEL_2_INEG SEL_2_QPOS SEL_2_QNEG
+ SEL_3_VCM SEL_3_IPOS SEL_3_INEG SEL_3_QPOS SEL_3_QNEG SEL_4_VCM SEL_4_IPOS SEL_4_INEG SEL_4_QPOS SEL_4_QNEG
+ RST CLK EN IBIAS OUTP OUTN VDD VSS
Xcdac IP IN QP QN VCM
+ SEL_1_VCM SEL_1_IPOS SEL_1_INEG SEL_1_QPOS SEL_1_QNEG SEL_2_VCM SEL_2_IPOS SEL_2_INEG SEL_2_QPOS SEL_2_QNEG
+ SEL_3_VCM SEL_3_IPOS SEL_3_INEG SEL_3_QPOS SEL_3_QNEG SEL_4_VCM SEL_4_IPOS SEL_4_INEG SEL_4_QPOS SEL_4_QNEG
+ RST TOPP TOPN VDD VSS cdac
Xcomparator TOPP TOPN CLK EN IBIAS OUTP OUTN VDD VSS comparator
.ends
