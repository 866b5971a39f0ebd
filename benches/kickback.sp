* comparator kickback at the inputs during a decision, bit-cycle timing

.param nprev=1 vstep=0 vprev=-0.8
.include bitcycle.inc
.include far_plate_step.inc

Ven en 0 {vdd}

Xdut inp inn clk en ibias outp outn vdd vss comparator

.control
set num_threads=1

* INPUT
* A fixed step of +-2 mV at the far plates (about 1.2 mV at the top plates), just
* above the 1 mV that the trip_point row allows, so that the input sets the
* decision. Near the trip point the kickback hardly depends on the input.

* WINDOW
* From just before CLK falls to just before it rises. The wiring keeps coupling
* the gates' outputs onto the inputs after the decision, and the top plates carry
* what is left into the next bit cycle.
let sense = 1
let far = 0
let prev = 0
let ref = 0
let peak_up = 0
let peak_down = 0
let kick = 0
let kick_high = 0
let kick_low = 0
let worst = 0
let t_before = t_fall - 0.1n
let t_end = t_stop - 0.1n
repeat 2
  let far = sense * 0.002
  let prev = -0.8 * sense
  alterparam vstep = $&far
  alterparam vprev = $&prev
  reset
  tran 0.25n $&t_stop

  * start values that no measure returns
  let high = -1
  let low = -1
  let before_high = -1
  let before_low = -1
  let ref = -1000
  let d_max = -1000
  let d_min = -1000
  meas tran high find v(outp) at=$&t_read
  meas tran low find v(outn) at=$&t_read
  meas tran before_high find v(outp) at=$&t_before
  meas tran before_low find v(outn) at=$&t_before
  let diff = v(inp) - v(inn)
  meas tran ref find diff at=$&t_before
  meas tran d_max max diff from=$&t_before to=$&t_end
  meas tran d_min min diff from=$&t_before to=$&t_end
  if high = -1 or low = -1 or before_high = -1 or before_low = -1
    echo error: a measure of the outputs failed
    quit 1
  end
  if ref = -1000 or d_max = -1000 or d_min = -1000
    echo error: a measure of the inputs failed
    quit 1
  end

  * DECISIONS
  * with the input, after the opposite decision in the cycle before
  if sense > 0
    let win = high
    let lose = low
    let before_win = before_high
    let before_lose = before_low
  else
    let win = low
    let lose = high
    let before_win = before_low
    let before_lose = before_high
  end
  * The SR latch holds the decision before, so a wrong decision and none look alike.
  if win < 1.2 or lose > 0.6
    if lose > 1.2 and win < 0.6
      echo error: the measured cycle did not end in the expected decision
    else
      echo error: no decision in the measured cycle
    end
    quit 1
  end
  if before_win > 0.6 or before_lose < 1.2
    echo error: the previous decision is not the opposite one
    quit 1
  end

  * PEAK
  let peak_up = d_max - ref
  let peak_down = ref - d_min
  let kick = peak_up
  if peak_down > peak_up
    let kick = peak_down
  end
  let kick = 1000 * kick
  if sense > 0
    let kick_high = kick
  else
    let kick_low = kick
  end
  let sense = -1
end

* PRINTED ONCE BOTH RUNS HAVE PASSED
let worst = kick_high
if kick_low > kick_high
  let worst = kick_low
end
echo kickback_high_mv = $&kick_high
echo kickback_low_mv = $&kick_low
echo kickback_mv = $&worst
.endc
.end
