* BIT-CYCLE TIMING
* CLK falls through 0.9 V at tbit/2 and rises through it at tbit. RST holds the top
* plates at VCM from 0 to treset, and the bottom plates switch at tstep.
.param tbit=166.667n treset=55n tstep=60n
.csparam tbit={tbit}
.param vcm=0.9

.include supplies.inc
Vcm vcm 0 {vcm}

* CLOCK AND TOP RESET
Vclk clk 0 pulse({vdd} 0 {tbit/2-0.05n} 0.1n 0.1n {tbit/2-0.1n} {tbit})
Vrst rst 0 pulse(0 {vdd} -0.05n 0.1n 0.1n {treset-0.1n} {tbit})
