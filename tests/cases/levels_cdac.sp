* ideal stand-in for the cdac, for testing the levels bench without the kit

.param cdac_unit=9.24f
.param cdac_units_1=4 cdac_units_2=4 cdac_units_3=6 cdac_units_4=6 $ a side, need not be whole
.param cdac_ron=1k       $ bottom-plate switches
.param cdac_reset_ron=1k $ top reset

.subckt cdac IP IN QP QN VCM
+ SEL_1_VCM SEL_1_IPOS SEL_1_INEG SEL_1_QPOS SEL_1_QNEG SEL_2_VCM SEL_2_IPOS SEL_2_INEG SEL_2_QPOS SEL_2_QNEG
+ SEL_3_VCM SEL_3_IPOS SEL_3_INEG SEL_3_QPOS SEL_3_QNEG SEL_4_VCM SEL_4_IPOS SEL_4_INEG SEL_4_QPOS SEL_4_QNEG
+ RST TOPP TOPN VDD VSS

* P SIDE
Xp1 TOPP VCM IP IN QP QN SEL_1_VCM SEL_1_IPOS SEL_1_INEG SEL_1_QPOS SEL_1_QNEG VSS cdac_group units={cdac_units_1}
Xp2 TOPP VCM IP IN QP QN SEL_2_VCM SEL_2_IPOS SEL_2_INEG SEL_2_QPOS SEL_2_QNEG VSS cdac_group units={cdac_units_2}
Xp3 TOPP VCM IP IN QP QN SEL_3_VCM SEL_3_IPOS SEL_3_INEG SEL_3_QPOS SEL_3_QNEG VSS cdac_group units={cdac_units_3}
Xp4 TOPP VCM IP IN QP QN SEL_4_VCM SEL_4_IPOS SEL_4_INEG SEL_4_QPOS SEL_4_QNEG VSS cdac_group units={cdac_units_4}

* N SIDE, INPUTS SWAPPED
Xn1 TOPN VCM IN IP QN QP SEL_1_VCM SEL_1_IPOS SEL_1_INEG SEL_1_QPOS SEL_1_QNEG VSS cdac_group units={cdac_units_1}
Xn2 TOPN VCM IN IP QN QP SEL_2_VCM SEL_2_IPOS SEL_2_INEG SEL_2_QPOS SEL_2_QNEG VSS cdac_group units={cdac_units_2}
Xn3 TOPN VCM IN IP QN QP SEL_3_VCM SEL_3_IPOS SEL_3_INEG SEL_3_QPOS SEL_3_QNEG VSS cdac_group units={cdac_units_3}
Xn4 TOPN VCM IN IP QN QP SEL_4_VCM SEL_4_IPOS SEL_4_INEG SEL_4_QPOS SEL_4_QNEG VSS cdac_group units={cdac_units_4}

* TOP RESET
Srp TOPP VCM RST VSS top_reset
Srn TOPN VCM RST VSS top_reset
.model top_reset sw vt=0.9 vh=0.1 ron={cdac_reset_ron} roff=1e13

.ends

* ONE GROUP, ONE SIDE
.subckt cdac_group TOP VCM IPOS INEG QPOS QNEG SEL_VCM SEL_IPOS SEL_INEG SEL_QPOS SEL_QNEG VSS units=1
Cunits TOP bottom {units*cdac_unit}
Svcm bottom VCM SEL_VCM VSS gate
Sipos bottom IPOS SEL_IPOS VSS gate
Sineg bottom INEG SEL_INEG VSS gate
Sqpos bottom QPOS SEL_QPOS VSS gate
Sqneg bottom QNEG SEL_QNEG VSS gate
.model gate sw vt=0.9 vh=0.1 ron={cdac_ron} roff=1e13
.ends
