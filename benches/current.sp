* comparator mean supply current at a 6 MHz bit clock, decisions alternating

.param vcm=0.9 fullscale=0.8 cdac=185f tbit=166.667n

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Ven en 0 {vdd}
* IBIAS is drawn from VDD, so the current of Vdd includes it
Ibias vdd ibias 0.5u
Vclk clk 0 pulse({vdd} 0 83.283n 0.1n 0.1n 83.233n {tbit})
Vrst rst 0 pulse(0 {vdd} -0.05n 0.1n 0.1n 54.9n {tbit})

* FAR PLATES
* full scale, alternating in sign from one bit cycle to the next
Vfp farp 0 pulse({vcm} {vcm+fullscale/2} 60n 0.5n 0.5n {tbit-0.5n} {2*tbit})
Vfn farn 0 pulse({vcm} {vcm-fullscale/2} 60n 0.5n 0.5n {tbit-0.5n} {2*tbit})
Cp farp inp {cdac}
Cn farn inn {cdac}
Srp inp vcm rst 0 topreset
Srn inn vcm rst 0 topreset
.model topreset sw vt=0.9 vh=0.1 ron=1k roff=1e13

Xdut inp inn clk en ibias outp outn vdd vss comparator

.control
set num_threads=1
let supply = 1
let current = 0
tran 0.25n 1000.1n

* first cycle left out: it starts from the operating point
meas tran supply avg i(vdd) from=166.667n to=1000n
if supply >= 0
  echo error: no current read from VDD
  quit 1
end
let current = -1e6 * supply
echo supply_ua = $&current
.endc
.end
