* comparator decision time at 1 mV overdrive about the trip point, bit-cycle timing

.param nprev=1 vstep=0 vprev=-0.8
.include bitcycle.inc
.include far_plate_step.inc

Ven en 0 {vdd}

Xdut inp inn clk en ibias outp outn vdd vss comparator

.control
set num_threads=1

let search_range = 0.128
.include trip_search.inc
echo trip_mv = $&trip
echo dac_gain = $&gain

* DECISIONS AT +1 mV AND -1 mV
.include timed_decisions.inc
echo decision_high_ns = $&delay_high
echo decision_low_ns = $&delay_low
echo decision_ns = $&worst
.endc
.end
