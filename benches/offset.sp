* comparator input-referred offset, binary search in bit-cycle timing

.param nprev=1 vstep=0 vprev=-0.8
.include bitcycle.inc
.include far_plate_step.inc

Ven en 0 {vdd}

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
  tran 0.25n $&t_stop
  meas tran top_p find v(inp) at=$&t_fall
  meas tran top_n find v(inn) at=$&t_fall
  meas tran high find v(outp) at=$&t_read
  meas tran low find v(outn) at=$&t_read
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
