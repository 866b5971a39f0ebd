* comparator mean supply current at a 6 MHz bit clock, decisions alternating

.include bitcycle.inc

Ven en 0 {vdd}

* FAR PLATES
* Full scale, alternating in sign from one bit cycle to the next. This drive is
* kept apart from far_plate_step.inc, whose full-scale cycles all have one sign.
Vfp farp 0 pulse({vcm} {vcm+fullscale/2} {tstep} 0.5n 0.5n {tbit-0.5n} {2*tbit})
Vfn farn 0 pulse({vcm} {vcm-fullscale/2} {tstep} 0.5n 0.5n {tbit-0.5n} {2*tbit})

Xdut inp inn clk en ibias outp outn vdd vss comparator

.control
set num_threads=1
let supply = 1
let current = 0
let cycles = 6
let t_end = cycles * tbit
let t_stop = t_end + 0.1n
tran 0.25n $&t_stop

* first cycle left out: it starts from the operating point
meas tran supply avg i(vdd) from=$&tbit to=$&t_end
if supply >= 0
  echo error: no current read from VDD
  quit 1
end
let current = -1e6 * supply
echo supply_ua = $&current
.endc
.end
