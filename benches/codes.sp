* front end raw decisions of full conversions against the bit equations, selects driven open-loop

.include clock.inc
.include codes_stimulus.inc

Ven en 0 {vdd}

Xdut ip in qp qn vcm
+ sel_1_vcm sel_1_ipos sel_1_ineg sel_1_qpos sel_1_qneg sel_2_vcm sel_2_ipos sel_2_ineg sel_2_qpos sel_2_qneg
+ sel_3_vcm sel_3_ipos sel_3_ineg sel_3_qpos sel_3_qneg sel_4_vcm sel_4_ipos sel_4_ineg sel_4_qpos sel_4_qneg
+ rst clk en ibias outp outn vdd vss phase_frontend

.control
set num_threads=1

* EXPECTED DECISIONS
* A garbled compose leaves no vector behind, so the counts start at zero and are
* checked against the conversions of the stimulus.
let cycles = 0
let cycles = 5 * conversions
let expected_count = 0
let phase_count = 0
.include codes_expected.inc
let expected_count = length(expected)
let phase_count = length(phase_deg)
if cycles < 5
  echo error: no conversions in the stimulus
  quit 1
end
if expected_count <> cycles
  echo error: $&expected_count expected decisions for $&cycles comparison cycles
  quit 1
end
if phase_count <> conversions
  echo error: $&phase_count phases for $&conversions conversions
  quit 1
end
let index = 0
repeat $&cycles
  let number = index + 1
  if expected[index] <> 0 and expected[index] <> 1
    echo error: expected decision $&number is neither 0 nor 1
    quit 1
  end
  let index = index + 1
end

tran 0.5n $&t_stop

* DECISIONS
* Each is read 3.3 ns before the next CLK rise. Both outputs must sit at the
* expected levels, so a comparator that holds both low counts as undecided.
let wrong = 0
let index = 0
repeat $&cycles
  let number = index + 1
  let t_read = number * tbit - 3.3n
  let high = -1
  let low = -1
  meas tran high find v(outp) at=$&t_read
  meas tran low find v(outn) at=$&t_read
  if high = -1 or low = -1
    echo error: a measure of the outputs failed in comparison cycle $&number
    quit 1
  end
  let decided_high = high gt 1.2 and low lt 0.6
  let decided_low = high lt 0.6 and low gt 1.2
  let right = decided_high
  if expected[index] = 0
    let right = decided_low
  end
  if right = 0
    let wrong = wrong + 1
    let conversion = floor(index / 5) + 1
    let cycle = index - 5 * (conversion - 1) + 1
    * compose makes a scalar of a single value, and a scalar takes no index
    let phase = phase_deg
    if conversions > 1
      let phase = phase_deg[conversion - 1]
    end
    if expected[index] = 1
      echo "wrong decision: conversion $&conversion at $&phase degrees, cycle $&cycle, OUTP $&high V and OUTN $&low V for OUTP high"
    else
      echo "wrong decision: conversion $&conversion at $&phase degrees, cycle $&cycle, OUTP $&high V and OUTN $&low V for OUTP low"
    end
  end
  let index = index + 1
end
echo wrong_decisions = $&wrong
.endc
.end
