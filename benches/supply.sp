* front end mean supply current over two conversions at a 6 MHz bit clock

.include clock.inc
.include supply_stimulus.inc

* STIMULUS
* Two conversions at 330 degrees and 0.8 V differential peak, each a track cycle
* and five comparison cycles. The track cycle holds RST high throughout, so RST
* comes from the stimulus on net reset and the pulse on net rst is left unused.
* EN is low in the track cycle, where nothing is decided, as the control logic
* will keep it to save the preamplifier's current, and rises with CLK at the
* start of the first comparison cycle, which the wakeup row covers.
Xdut ip in qp qn vcm
+ sel_1_vcm sel_1_ipos sel_1_ineg sel_1_qpos sel_1_qneg sel_2_vcm sel_2_ipos sel_2_ineg sel_2_qpos sel_2_qneg
+ sel_3_vcm sel_3_ipos sel_3_ineg sel_3_qpos sel_3_qneg sel_4_vcm sel_4_ipos sel_4_ineg sel_4_qpos sel_4_qneg
+ reset clk en ibias outp outn vdd vss phase_frontend

.control
set num_threads=1
let supply = 1
let current = 0
let t_end = 0
let t_end = t_stop
if t_end < 12 * tbit
  echo error: the stimulus holds less than two conversions
  quit 1
end
let t_run = t_end + 0.1n
tran 0.25n $&t_run

* The first track cycle starts from the operating point with every group on VCM,
* RST and CLK high and EN low. That is the state of any track cycle but for the
* bit that the SR latch holds, so both conversions are averaged whole.

meas tran supply avg i(vdd) from=0 to=$&t_end
if supply >= 0
  echo error: no current read from VDD
  quit 1
end
let current = -1e6 * supply
echo supply_ua = $&current
.endc
.end
