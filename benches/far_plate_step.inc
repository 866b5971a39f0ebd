* FAR PLATES
* nprev bit cycles at vprev, full scale opposite to the step under test, then
* vstep from the next cycle on. The step source is stacked on the full-scale one.
Vfp_prev farp_prev 0 pulse({vcm} {vcm+vprev/2} {tstep} 0.5n 0.5n {tbit-tstep-0.5n} {tbit} {nprev})
Vfn_prev farn_prev 0 pulse({vcm} {vcm-vprev/2} {tstep} 0.5n 0.5n {tbit-tstep-0.5n} {tbit} {nprev})
Vfp farp farp_prev pwl(0 0 {nprev*tbit+tstep} 0 {nprev*tbit+tstep+0.5n} {vstep/2})
Vfn farn farn_prev pwl(0 0 {nprev*tbit+tstep} 0 {nprev*tbit+tstep+0.5n} {-vstep/2})

* MEASURED CYCLE
* The cycle after the full-scale ones starts at t_start. Its CLK falls at t_fall,
* the outputs are read at t_read, 3.3 ns before CLK rises, and the run ends at t_stop.
.csparam t_start={nprev*tbit}
.csparam t_fall={(nprev+0.5)*tbit}
.csparam t_read={(nprev+1)*tbit-3.3n}
.csparam t_stop={(nprev+1)*tbit}
