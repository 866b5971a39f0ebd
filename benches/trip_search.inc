* TRIP POINT
* The far-plate step is searched over +-search_range (V, set by the bench) in 10
* halvings, with the full-scale cycles before it set against its sign. The trip
* point is the top-plate difference just before CLK falls, averaged over the last
* steps that decided high and low, so the attenuation of the input capacitors is
* measured, not assumed. The first two steps also give that attenuation, in gain,
* and trip_far is the far-plate step at the trip point.
let lo = -search_range
let hi = search_range
let top_lo = 0
let top_hi = 0
let seen_lo = 0
let seen_hi = 0
let step = 0
let step_first = 0
let top_first = 0
let gain = 0
let trip_far = 0
let trip = 0
repeat 10
  let mid = (lo + hi) / 2
  let prev = -0.8
  if mid < 0
    let prev = 0.8
  end
  alterparam vstep = $&mid
  alterparam vprev = $&prev
  reset
  tran 0.25n $&t_stop
  meas tran top_p find v(inp) at=$&t_fall
  meas tran top_n find v(inn) at=$&t_fall
  meas tran high find v(outp) at=$&t_read
  meas tran low find v(outn) at=$&t_read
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

* A search pinned at one end has no reading on that side: a trip point out of
* range or a comparator stuck at one output.
if seen_lo = 0 or seen_hi = 0
  echo error: trip point outside the search range, the search pinned at one end
  quit 1
end
let trip_far = (lo + hi) / 2
let trip = 1000 * (top_lo + top_hi) / 2
