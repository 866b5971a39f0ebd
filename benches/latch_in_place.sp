* comparator offset with the latch inputs read in place, in bit-cycle timing

.param nprev=1 vstep=0 vprev=-0.8
.include bitcycle.inc
.include far_plate_step.inc

Ven en 0 {vdd}

Xdut inp inn clk en ibias outp outn vdd vss comparator

.control
set num_threads=1

* SEARCH
* The offset bench's search, over +-64 mV at the far plates in 12 halvings, which
* leaves a bracket of 31 uV. The preamplifier outputs pap and pan are nets of the
* schematic, so the bench runs on the schematic only.
let lo = -0.064
let hi = 0.064
let top_lo = 0
let top_hi = 0
let lat_lo = 0
let lat_hi = 0
let seen_lo = 0
let seen_hi = 0
repeat 12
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
  meas tran lat_p find v(xdut.pap) at=$&t_fall
  meas tran lat_n find v(xdut.pan) at=$&t_fall
  meas tran high find v(outp) at=$&t_read
  meas tran low find v(outn) at=$&t_read
  if high > 1.2 and low < 0.6
    let hi = mid
    let top_hi = top_p - top_n
    let lat_hi = lat_p - lat_n
    let seen_hi = 1
  else
    if low > 1.2 and high < 0.6
      let lo = mid
      let top_lo = top_p - top_n
      let lat_lo = lat_p - lat_n
      let seen_lo = 1
    else
      echo error: no decision at step $&mid
      quit 1
    end
  end
end
if seen_lo = 0 or seen_hi = 0
  echo error: trip point outside the search range, the search pinned at one end
  quit 1
end

* TRIP POINT
* The top-plate difference and the latch inputs' difference just before CLK falls,
* each averaged over the last steps that decided high and low.
let offset = 1000 * (top_lo + top_hi) / 2
let latch = 1000 * (lat_lo + lat_hi) / 2
echo offset_mv = $&offset
echo latch_mv = $&latch
.endc
.end
