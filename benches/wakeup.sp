* comparator first decision after EN rises at the start of a bit cycle, 1 mV overdrive

.param nprev=2 vstep=0 vprev=-0.8 enable=1
.include bitcycle.inc
.include far_plate_step.inc

* EN is low for the whole cycle before the test when enable=0
Ven en 0 pwl(0 {vdd} {tbit} {vdd} {tbit+0.1n} {vdd*enable} {2*tbit} {vdd*enable} {2*tbit+0.1n} {vdd})

Xdut inp inn clk en ibias outp outn vdd vss comparator

.control
set num_threads=1

* searched with EN high throughout
let search_range = 0.128
.include trip_search.inc
echo trip_mv = $&trip
echo dac_gain = $&gain

* FIRST DECISION AFTER EN RISES
* EN is low through the cycle before and rises with CLK at the start of the test
* cycle, tbit/2 before CLK falls. The SR latch still holds the opposite
* decision of the first cycle.
alterparam enable = 0
.include timed_decisions.inc
echo wakeup_high_ns = $&delay_high
echo wakeup_low_ns = $&delay_low
echo wakeup_ns = $&worst
.endc
.end
