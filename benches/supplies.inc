* SUPPLIES AND BIAS
* IBIAS is drawn from VDD, so the current of Vdd includes it
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u
