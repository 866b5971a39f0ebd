* track_hold channels on the cdac in the tile's timing, against ideal sources at their settled outputs

.include track_stimulus.inc

* SUPPLIES
* Each channel has its own VDD, so that one channel's current can be read.
Vdd_i vdd_i 0 {vdd}
Vdd_q vdd_q 0 {vdd}
Vdd_dac vdd_dac 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Ven en 0 {vdd}

* TRACK AND TOP RESET
Vtrack track 0 pwl(0 {vdd} {thold} {vdd} {thold+0.2n} 0)
Vrst rst 0 pwl(0 {vdd} {treset} {vdd} {treset+0.1n} 0 {tbit-0.1n} 0 {tbit} {vdd}) r=0

* CHANNELS
Ibias_i ibias_i 0 {ibias}
Ibias_q ibias_q 0 {ibias}
Xth_i iip iin track en ibias_i ip in vdd_i vss track_hold
Xth_q qip qin track en ibias_q qp qn vdd_q vss track_hold

* DAC ON THE FOLLOWERS
Xdac ip in qp qn vcm
+ sel_1_vcm sel_1_ipos sel_1_ineg sel_1_qpos sel_1_qneg sel_2_vcm sel_2_ipos sel_2_ineg sel_2_qpos sel_2_qneg
+ sel_3_vcm sel_3_ipos sel_3_ineg sel_3_qpos sel_3_qneg sel_4_vcm sel_4_ipos sel_4_ineg sel_4_qpos sel_4_qneg
+ rst topp topn vdd_dac vss cdac
Cinp topp 0 {cin}
Cinn topn 0 {cin}

* DAC ON IDEAL SOURCES
* The second pass sets these sources to the followers' outputs at the end of the track cycle.
Vref_ip ref_ip 0 {vcm}
Vref_in ref_in 0 {vcm}
Vref_qp ref_qp 0 {vcm}
Vref_qn ref_qn 0 {vcm}
Xref ref_ip ref_in ref_qp ref_qn vcm
+ sel_1_vcm sel_1_ipos sel_1_ineg sel_1_qpos sel_1_qneg sel_2_vcm sel_2_ipos sel_2_ineg sel_2_qpos sel_2_qneg
+ sel_3_vcm sel_3_ipos sel_3_ineg sel_3_qpos sel_3_qneg sel_4_vcm sel_4_ipos sel_4_ineg sel_4_qpos sel_4_qneg
+ rst ref_topp ref_topn vdd_dac vss cdac
Cref_p ref_topp 0 {cin}
Cref_n ref_topn 0 {cin}

.control
set num_threads=1

* FIRST PASS, TRACK CYCLE
tran 0.1n $&tbit
let out_ip = -1000
let out_in = -1000
let out_qp = -1000
let out_qn = -1000
meas tran out_ip find v(ip) at=$&t_settled
meas tran out_in find v(in) at=$&t_settled
meas tran out_qp find v(qp) at=$&t_settled
meas tran out_qn find v(qn) at=$&t_settled
if out_ip = -1000 or out_in = -1000 or out_qp = -1000 or out_qn = -1000
  echo error: a measure of the followers' outputs failed at the end of the track cycle
  quit 1
end
alter vref_ip dc = $&out_ip
alter vref_in dc = $&out_in
alter vref_qp dc = $&out_qp
alter vref_qn dc = $&out_qn

* SECOND PASS, CYCLES 1 TO 5
tran 0.1n $&t_stop

* The ideal sources must hold the outputs that the second pass repeats. The first
* pass's vectors are out of reach once the second pass has its own plot.
let out_ip = -1000
let out_in = -1000
let out_qp = -1000
let out_qn = -1000
let held_ip = -1000
let held_in = -1000
let held_qp = -1000
let held_qn = -1000
meas tran out_ip find v(ip) at=$&t_settled
meas tran out_in find v(in) at=$&t_settled
meas tran out_qp find v(qp) at=$&t_settled
meas tran out_qn find v(qn) at=$&t_settled
meas tran held_ip find v(ref_ip) at=$&t_settled
meas tran held_in find v(ref_in) at=$&t_settled
meas tran held_qp find v(ref_qp) at=$&t_settled
meas tran held_qn find v(ref_qn) at=$&t_settled
if out_ip = -1000 or out_in = -1000 or out_qp = -1000 or out_qn = -1000
  echo error: a measure of the followers' outputs failed in the second pass
  quit 1
end
if held_ip = -1000 or held_in = -1000 or held_qp = -1000 or held_qn = -1000
  echo error: a measure of the ideal sources failed in the second pass
  quit 1
end
let apart = vector(4)
let apart[0] = abs(held_ip - out_ip)
let apart[1] = abs(held_in - out_in)
let apart[2] = abs(held_qp - out_qp)
let apart[3] = abs(held_qn - out_qn)
let apart_uv = 1e6 * vecmax(apart)
if apart_uv > 10
  echo error: the ideal sources are $&apart_uv uV from the followers' settled outputs
  quit 1
end

* HOLD NODES
let hold_ip = -1000
let hold_in = -1000
let hold_qp = -1000
let hold_qn = -1000
meas tran hold_ip find v(xth_i.hp) at=$&t_settled
meas tran hold_in find v(xth_i.hn) at=$&t_settled
meas tran hold_qp find v(xth_q.hp) at=$&t_settled
meas tran hold_qn find v(xth_q.hn) at=$&t_settled
if hold_ip = -1000 or hold_in = -1000 or hold_qp = -1000 or hold_qn = -1000
  echo error: no hold node hp or hn in a track_hold channel; the hold capacitors' top plates must be nets hp and hn of the cell
  quit 1
end

* CYCLES
let dtop = v(topp) - v(topn)
let dref = v(ref_topp) - v(ref_topn)
let errors = vector(5)
let droops = vector(5)
let finals = vector(5)
let moved = vector(4)
let cycle = 1
repeat 5
  let t_read = cycle * tbit + tclk
  let top = -1000
  let top_ref = -1000
  let now_ip = -1000
  let now_in = -1000
  let now_qp = -1000
  let now_qn = -1000
  let h_ip = -1000
  let h_in = -1000
  let h_qp = -1000
  let h_qn = -1000
  meas tran top find dtop at=$&t_read
  meas tran top_ref find dref at=$&t_read
  meas tran now_ip find v(ip) at=$&t_read
  meas tran now_in find v(in) at=$&t_read
  meas tran now_qp find v(qp) at=$&t_read
  meas tran now_qn find v(qn) at=$&t_read
  meas tran h_ip find v(xth_i.hp) at=$&t_read
  meas tran h_in find v(xth_i.hn) at=$&t_read
  meas tran h_qp find v(xth_q.hp) at=$&t_read
  meas tran h_qn find v(xth_q.hn) at=$&t_read
  if top = -1000 or top_ref = -1000 or now_ip = -1000 or now_in = -1000 or now_qp = -1000 or now_qn = -1000
    echo error: a measure of the top plates or outputs failed at CLK falling in cycle $&cycle
    quit 1
  end
  if h_ip = -1000 or h_in = -1000 or h_qp = -1000 or h_qn = -1000
    echo error: a measure of the hold nodes failed at CLK falling in cycle $&cycle
    quit 1
  end
  let errors[cycle - 1] = 1000 * (top - top_ref)
  let moved[0] = abs(h_ip - hold_ip)
  let moved[1] = abs(h_in - hold_in)
  let moved[2] = abs(h_qp - hold_qp)
  let moved[3] = abs(h_qn - hold_qn)
  let droops[cycle - 1] = 1000 * vecmax(moved)
  let moved[0] = abs(now_ip - out_ip)
  let moved[1] = abs(now_in - out_in)
  let moved[2] = abs(now_qp - out_qp)
  let moved[3] = abs(now_qn - out_qn)
  let finals[cycle - 1] = 1000 * vecmax(moved)
  let cycle = cycle + 1
end
let settle = vecmax(abs(errors))
let droop = vecmax(droops)
let final = vecmax(finals)

* SUPPLY OF ONE CHANNEL
* Each channel's VDD carries its own IBIAS share through the bias diode.
let supply_i = -1000
let supply_q = -1000
meas tran supply_i avg i(vdd_i) from=0 to=$&t_stop
meas tran supply_q avg i(vdd_q) from=0 to=$&t_stop
if supply_i = -1000 or supply_q = -1000
  echo error: a measure of the channels' supply current failed
  quit 1
end
let supply_i_ua = -1e6 * supply_i
let supply_q_ua = -1e6 * supply_q
if supply_i_ua <= 0 or supply_q_ua <= 0
  echo error: a channel draws no current from its VDD
  quit 1
end
let supply = supply_i_ua
if supply_q_ua > supply_i_ua
  let supply = supply_q_ua
end

* FIGURES
let settle_1 = errors[0]
let settle_2 = errors[1]
let settle_3 = errors[2]
let settle_4 = errors[3]
let settle_5 = errors[4]
echo settle_1_mv = $&settle_1
echo settle_2_mv = $&settle_2
echo settle_3_mv = $&settle_3
echo settle_4_mv = $&settle_4
echo settle_5_mv = $&settle_5
echo final_mv = $&final
echo supply_i_ua = $&supply_i_ua
echo supply_q_ua = $&supply_q_ua
echo settle_mv = $&settle
echo droop_mv = $&droop
echo supply_ua = $&supply
.endc
.end
