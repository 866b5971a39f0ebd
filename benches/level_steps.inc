* LEVEL STEPS
* The top plates top_p and top_n are read 1 ns before the compare pattern and
* where CLK falls, in each of level_cycles bit cycles. Each plate must carry at
* least a quarter of the differential step, because a top plate left open still
* gives levels from the other side.
let steps = vector(level_cycles)
let steps_p = vector(level_cycles)
let steps_n = vector(level_cycles)
let cycle = 0
repeat $&level_cycles
  let number = cycle + 1
  let t_before = cycle * tbit + 59n
  let t_read = cycle * tbit + 83.3n
  let p_before = -1000
  let p_after = -1000
  let n_before = -1000
  let n_after = -1000
  meas tran p_before find top_p at=$&t_before
  meas tran p_after find top_p at=$&t_read
  meas tran n_before find top_n at=$&t_before
  meas tran n_after find top_n at=$&t_read
  if p_before = -1000 or p_after = -1000 or n_before = -1000 or n_after = -1000
    echo error: a measure of the top plates failed in level cycle $&number
    quit 1
  end
  let step_p = p_after - p_before
  let step_n = n_before - n_after
  let step = step_p + step_n
  if step <= 0
    echo error: no rising step of TOPP - TOPN in level cycle $&number
    quit 1
  end
  if step_p < step / 4 or step_n < step / 4
    echo error: TOPP or TOPN does not follow its bottom plates in level cycle $&number
    quit 1
  end
  let steps[cycle] = step
  let steps_p[cycle] = step_p
  let steps_n[cycle] = step_n
  let cycle = cycle + 1
end
