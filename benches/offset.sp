* comparator input-referred offset, binary search in bit-cycle timing

.param vcm=0.9 fullscale=0.8 cdac=185f tbit=166.667n
.param vstep=0 vprev=-0.8

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Ven en 0 {vdd}
Ibias vdd ibias 0.5u
Vclk clk 0 pulse({vdd} 0 83.283n 0.1n 0.1n 83.233n {tbit})
Vrst rst 0 pulse(0 {vdd} -0.05n 0.1n 0.1n 54.9n {tbit})

* FAR PLATES
* first cycle: full scale opposite to the step under test; second cycle: the step
Vfp farp 0 pwl(0 {vcm} 60n {vcm} 60.5n {vcm+vprev/2} {tbit} {vcm+vprev/2} {tbit+0.5n} {vcm}
+ {tbit+60n} {vcm} {tbit+60.5n} {vcm+vstep/2})
Vfn farn 0 pwl(0 {vcm} 60n {vcm} 60.5n {vcm-vprev/2} {tbit} {vcm-vprev/2} {tbit+0.5n} {vcm}
+ {tbit+60n} {vcm} {tbit+60.5n} {vcm-vstep/2})
Cp farp inp {cdac}
Cn farn inn {cdac}
Srp inp vcm rst 0 topreset
Srn inn vcm rst 0 topreset
.model topreset sw vt=0.9 vh=0.1 ron=1k roff=1e13

Xdut inp inn clk en ibias outp outn vdd vss comparator

.control
set num_threads=1

* SEARCH
* The far-plate step is searched over +-512 mV in 10 halvings, wide enough for a
* minimum-size input pair. The offset is the top-plate difference just before
* CLK falls, averaged over the last steps that decided high and low, so the
* attenuation of the input capacitors is measured, not assumed.
let lo = -0.512
let hi = 0.512
let top_lo = 0
let top_hi = 0
let seen_lo = 0
let seen_hi = 0
let offset = 0
repeat 10
  let mid = (lo + hi) / 2
  let prev = -0.8
  if mid < 0
    let prev = 0.8
  end
  alterparam vstep = $&mid
  alterparam vprev = $&prev
  reset
  tran 0.25n 333.3n
  meas tran top_p find v(inp) at=250.0n
  meas tran top_n find v(inn) at=250.0n
  meas tran high find v(outp) at=330n
  meas tran low find v(outn) at=330n
  if high > 1.2 and low < 0.6
    let hi = mid
    let top_hi = top_p - top_n
    let seen_hi = 1
  else
    if low > 1.2 and high < 0.6
      let lo = mid
      let top_lo = top_p - top_n
      let seen_lo = 1
    else
      echo error: no decision at step $&mid
      quit 1
    end
  end
end

* A search pinned at one end has no reading on that side, which is an offset
* out of range or a comparator stuck at one output.
if seen_lo = 0 or seen_hi = 0
  echo error: the search is pinned at one end of the range
  quit 1
end
let offset = 1000 * (top_lo + top_hi) / 2
echo offset_mv = $&offset
.endc
.end
