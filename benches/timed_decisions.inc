* TIMED DECISIONS
* The comparator decides at 1 mV above and then 1 mV below the trip point that
* trip_search.inc found, with the previous cycle deciding full scale the other
* way, so the output that must rise starts low. A run fails when that output
* does not rise, when it falls back, or when the other output rises again after
* falling. The delays from CLK falling are left in delay_high and delay_low (ns),
* the larger in worst.

* A vector made after an analysis belongs to that analysis's plot, which the
* next analysis replaces as the current one, so these are made in the const plot.
setplot const
let far = 0
let overdrive = 0
let delay = 0
let delay_high = 0
let delay_low = 0
let worst = 0
let sense = 1
let t_win = -1
let t_lose = -1
let t_win_after = 0
let t_lose_after = 0

repeat 2
  let far = trip_far + sense * 0.001 / gain
  let prev = -0.8 * sense
  alterparam vstep = $&far
  alterparam vprev = $&prev
  reset
  tran 0.1n $&t_stop
  meas tran top_p find v(inp) at=$&t_fall
  meas tran top_n find v(inn) at=$&t_fall
  let overdrive = 1000 * (top_p - top_n) - trip
  echo overdrive_mv = $&overdrive
  let t_win = -1
  let t_lose = -1
  meas tran t_clk when v(clk)=0.9 fall=1 td=$&t_start
  if sense > 0
    meas tran before_win find v(outp) at=$&t_fall
    meas tran before_lose find v(outn) at=$&t_fall
    meas tran t_win when v(outp)=0.9 rise=1 td=$&t_fall
    meas tran t_lose when v(outn)=0.9 fall=1 td=$&t_fall
  else
    meas tran before_win find v(outn) at=$&t_fall
    meas tran before_lose find v(outp) at=$&t_fall
    meas tran t_win when v(outn)=0.9 rise=1 td=$&t_fall
    meas tran t_lose when v(outp)=0.9 fall=1 td=$&t_fall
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
    meas tran win_min min v(outp) from=$&t_win_after to=$&t_stop
    meas tran lose_max max v(outn) from=$&t_lose_after to=$&t_stop
  else
    meas tran win_min min v(outn) from=$&t_win_after to=$&t_stop
    meas tran lose_max max v(outp) from=$&t_lose_after to=$&t_stop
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
    let delay_high = delay
  else
    let delay_low = delay
  end
  if delay > worst
    let worst = delay
  end
  let sense = -1
end
