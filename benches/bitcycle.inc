* BIT-CYCLE TIMING
* CLK falls through 0.9 V at tbit/2 and rises through it at tbit. The top plates
* are held at VCM from 0 to treset, and the far plates step at tstep.
.param tbit=166.667n treset=55n tstep=60n
.csparam tbit={tbit}
.param vcm=0.9 fullscale=0.8 cdac=185f

.include supplies.inc
Vcm vcm 0 {vcm}

* CLOCK AND TOP RESET
Vclk clk 0 pulse({vdd} 0 {tbit/2-0.05n} 0.1n 0.1n {tbit/2-0.1n} {tbit})
Vrst rst 0 pulse(0 {vdd} -0.05n 0.1n 0.1n {treset-0.1n} {tbit})

* DAC CAPACITORS AND TOP-PLATE SWITCHES
Cp farp inp {cdac}
Cn farn inn {cdac}
Srp inp vcm rst 0 topreset
Srn inn vcm rst 0 topreset
.model topreset sw vt=0.9 vh=0.1 ron=1k roff=1e13
