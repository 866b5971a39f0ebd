* comparator decision time at 1 mV overdrive about the trip point, bit-cycle timing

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

* TRIP POINT
* Same search as the offset bench. The first two steps also give the DAC
* attenuation from far plate to top plate, used to set 1 mV at the top plates.
let lo = -0.128
let hi = 0.128
let top_lo = 0
let top_hi = 0
let step = 0
let step_first = 0
let top_first = 0
let gain = 0
let trip_far = 0
let trip = 0
let far = 0
let overdrive = 0
let delay = 0
let worst = 0
let sense = 1
let t_win = -1
let t_lose = -1
let t_win_after = 0
let t_lose_after = 0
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
  if step = 0
    let step_first = mid
    let top_first = top_p - top_n
  end
  if step = 1
    let gain = (top_p - top_n - top_first) / (mid - step_first)
  end
  let step = step + 1
  if high > 1.2 and low < 0.6
    let hi = mid
    let top_hi = top_p - top_n
  else
    if low > 1.2 and high < 0.6
      let lo = mid
      let top_lo = top_p - top_n
    else
      echo error: no decision at step $&mid
      quit 1
    end
  end
end
if lo = -0.128 or hi = 0.128
  echo error: trip point outside the search range
  quit 1
end
let trip_far = (lo + hi) / 2
let trip = 1000 * (top_lo + top_hi) / 2
echo trip_mv = $&trip
echo dac_gain = $&gain

* DECISIONS AT +1 mV AND -1 mV
* The previous cycle decides full scale the other way, so the output that must
* rise starts low. A run fails when that output does not rise, when it falls
* back, or when the other output rises again after falling.
repeat 2
  let far = trip_far + sense * 0.001 / gain
  let prev = -0.8 * sense
  alterparam vstep = $&far
  alterparam vprev = $&prev
  reset
  tran 0.1n 333.3n
  meas tran top_p find v(inp) at=250.0n
  meas tran top_n find v(inn) at=250.0n
  let overdrive = 1000 * (top_p - top_n) - trip
  echo overdrive_mv = $&overdrive
  let t_win = -1
  let t_lose = -1
  meas tran t_clk when v(clk)=0.9 fall=2
  if sense > 0
    meas tran before_win find v(outp) at=250n
    meas tran before_lose find v(outn) at=250n
    meas tran t_win when v(outp)=0.9 rise=1 td=250n
    meas tran t_lose when v(outn)=0.9 fall=1 td=250n
  else
    meas tran before_win find v(outn) at=250n
    meas tran before_lose find v(outp) at=250n
    meas tran t_win when v(outn)=0.9 rise=1 td=250n
    meas tran t_lose when v(outp)=0.9 fall=1 td=250n
  end
  if before_win > 0.9 or before_lose < 0.9
    echo error: the previous decision is not the opposite one
    quit 1
  end
  if t_win < 0
    echo error: the output that must rise did not rise
    quit 1
  end
  if t_lose < 0
    echo error: the other output did not fall
    quit 1
  end
  let t_win_after = t_win + 0.1n
  let t_lose_after = t_lose + 0.1n
  if sense > 0
    meas tran win_min min v(outp) from=$&t_win_after to=333.3n
    meas tran lose_max max v(outn) from=$&t_lose_after to=333.3n
  else
    meas tran win_min min v(outn) from=$&t_win_after to=333.3n
    meas tran lose_max max v(outp) from=$&t_lose_after to=333.3n
  end
  if win_min < 0.9
    echo error: the output that rose fell back
    quit 1
  end
  if lose_max > 0.9
    echo error: the other output rose
    quit 1
  end
  let delay = (t_win - t_clk) * 1e9
  if sense > 0
    echo decision_high_ns = $&delay
  else
    echo decision_low_ns = $&delay
  end
  if delay > worst
    let worst = delay
  end
  let sense = -1
end
echo decision_ns = $&worst
.endc
.end
