* cdac levels of 4, 8, 14 and 20 units and settling of the largest group, bit-cycle timing

.param tbit=166.667n treset=55n tstep=60n
.param edge=0.2n gap=0.5n make={tstep+gap} $ select edges, break before make
.param t1=0 t2={tbit} t3={2*tbit} t4={3*tbit} t5={4*tbit} t6={5*tbit} $ cycle starts
.param vcm=0.9 small=15m large=0.4 $ IP and IN about VCM
.param cin=92f                     $ comparator input a side, as measured
.csparam tbit={tbit}
.csparam t_stop={5*tbit}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}

* INPUTS
* Full scale in cycle 5, switched while every group is on VCM
Vip ip 0 pwl(0 {vcm+small} {t5+20n} {vcm+small} {t5+20n+edge} {vcm+large})
Vin in 0 pwl(0 {vcm-small} {t5+20n} {vcm-small} {t5+20n+edge} {vcm-large})
Vqp qp 0 {vcm}
Vqn qn 0 {vcm}

* TOP RESET
Vrst rst 0 pwl(0 {vdd} {treset} {vdd} {treset+edge} 0 {tbit-edge} 0 {tbit} {vdd}) r=0

* SELECTS
* Cycle k moves groups 1 to k from VCM to +I at tstep, cycle 5 group 4 alone. The
* selects not driven here are held at VSS.
Vsel_1_vcm sel_1_vcm 0 pwl(0 {vdd}
+ {t1+tstep} {vdd} {t1+tstep+edge} 0 {t2+gap} 0 {t2+gap+edge} {vdd}
+ {t2+tstep} {vdd} {t2+tstep+edge} 0 {t3+gap} 0 {t3+gap+edge} {vdd}
+ {t3+tstep} {vdd} {t3+tstep+edge} 0 {t4+gap} 0 {t4+gap+edge} {vdd}
+ {t4+tstep} {vdd} {t4+tstep+edge} 0 {t5+gap} 0 {t5+gap+edge} {vdd})
Vsel_1_ipos sel_1_ipos 0 pwl(0 0
+ {t1+make} 0 {t1+make+edge} {vdd} {t2} {vdd} {t2+edge} 0
+ {t2+make} 0 {t2+make+edge} {vdd} {t3} {vdd} {t3+edge} 0
+ {t3+make} 0 {t3+make+edge} {vdd} {t4} {vdd} {t4+edge} 0
+ {t4+make} 0 {t4+make+edge} {vdd} {t5} {vdd} {t5+edge} 0)
Vsel_2_vcm sel_2_vcm 0 pwl(0 {vdd}
+ {t2+tstep} {vdd} {t2+tstep+edge} 0 {t3+gap} 0 {t3+gap+edge} {vdd}
+ {t3+tstep} {vdd} {t3+tstep+edge} 0 {t4+gap} 0 {t4+gap+edge} {vdd}
+ {t4+tstep} {vdd} {t4+tstep+edge} 0 {t5+gap} 0 {t5+gap+edge} {vdd})
Vsel_2_ipos sel_2_ipos 0 pwl(0 0
+ {t2+make} 0 {t2+make+edge} {vdd} {t3} {vdd} {t3+edge} 0
+ {t3+make} 0 {t3+make+edge} {vdd} {t4} {vdd} {t4+edge} 0
+ {t4+make} 0 {t4+make+edge} {vdd} {t5} {vdd} {t5+edge} 0)
Vsel_3_vcm sel_3_vcm 0 pwl(0 {vdd}
+ {t3+tstep} {vdd} {t3+tstep+edge} 0 {t4+gap} 0 {t4+gap+edge} {vdd}
+ {t4+tstep} {vdd} {t4+tstep+edge} 0 {t5+gap} 0 {t5+gap+edge} {vdd})
Vsel_3_ipos sel_3_ipos 0 pwl(0 0
+ {t3+make} 0 {t3+make+edge} {vdd} {t4} {vdd} {t4+edge} 0
+ {t4+make} 0 {t4+make+edge} {vdd} {t5} {vdd} {t5+edge} 0)
Vsel_4_vcm sel_4_vcm 0 pwl(0 {vdd}
+ {t4+tstep} {vdd} {t4+tstep+edge} 0 {t5+gap} 0 {t5+gap+edge} {vdd}
+ {t5+tstep} {vdd} {t5+tstep+edge} 0 {t6+gap} 0 {t6+gap+edge} {vdd})
Vsel_4_ipos sel_4_ipos 0 pwl(0 0
+ {t4+make} 0 {t4+make+edge} {vdd} {t5} {vdd} {t5+edge} 0
+ {t5+make} 0 {t5+make+edge} {vdd} {t6} {vdd} {t6+edge} 0)

* COMPARATOR INPUT
Cinp topp 0 {cin}
Cinn topn 0 {cin}

Xdut ip in qp qn vcm
+ sel_1_vcm sel_1_ipos vss vss vss sel_2_vcm sel_2_ipos vss vss vss
+ sel_3_vcm sel_3_ipos vss vss vss sel_4_vcm sel_4_ipos vss vss vss
+ rst topp topn vdd vss cdac

.control
set num_threads=1
tran 0.25n $&t_stop

let top_p = v(topp)
let top_n = v(topn)
let level_cycles = 5
.include level_steps.inc

* LEVELS
compose units values 4 8 14 20
let level = steps[0,3] / steps[3]
let error = 100 * abs(level / (units / 20) - 1)
let worst = vecmax(error)
let level_4 = level[0]
let level_8 = level[1]
let level_14 = level[2]
let level_20 = level[3]

* SETTLING, CYCLE 5
* d at 160 ns, just before the next cycle, stands for the final value
let d = v(topp) - v(topn)
let t_before = 4 * tbit + 59n
let t_read = 4 * tbit + 83.3n
let t_final = 4 * tbit + 160n
let d_before = -1000
let d_read = -1000
let d_final = -1000
meas tran d_before find d at=$&t_before
meas tran d_read find d at=$&t_read
meas tran d_final find d at=$&t_final
if d_before = -1000 or d_read = -1000 or d_final = -1000
  echo error: a measure of the settling cycle failed
  quit 1
end
if d_final <= d_before
  echo error: no full-scale step in cycle 5
  quit 1
end
let settle = 100 * abs(d_read - d_final) / abs(d_final - d_before)

echo level_4 = $&level_4
echo level_8 = $&level_8
echo level_14 = $&level_14
echo level_20 = $&level_20
echo level_error_pct = $&worst
echo settle_pct = $&settle
.endc
.end
