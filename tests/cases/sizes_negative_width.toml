# Device sizes of the phase ADC front end, in um. w is the total width of a
# device; the layout splits it into `fingers` equal devices of w / fingers.

kit = "sky130A"

[comparator]
ibias_ua = 0.5

[comparator.bias_diode]
type = "nfet_01v8"
w = 0.66
l = 2.0
fingers = 1

[comparator.tail]
type = "nfet_01v8"
w = 4.0
l = 2.0
fingers = 4

[comparator.en_switch]
type = "nfet_01v8"
w = 2.0
l = 0.15
fingers = 2

[comparator.input_pair]
type = "nfet_01v8"
w = 8.0
l = 2.0
fingers = 4

[comparator.load]
type = "pfet_01v8"
w = -1.0
l = 4.0
fingers = 2

[comparator.latch_input]
type = "pfet_01v8"
w = 2.0
l = 1.0
fingers = 2

[comparator.latch_tail]
type = "pfet_01v8"
w = 2.0
l = 0.15
fingers = 2

[comparator.latch_ncross]
type = "nfet_01v8"
w = 1.0
l = 0.3
fingers = 1

[comparator.latch_pcross]
type = "pfet_01v8"
w = 1.0
l = 0.3
fingers = 1

[comparator.latch_reset]
type = "nfet_01v8"
w = 0.42
l = 0.15
fingers = 1

[comparator.logic_n]
type = "nfet_01v8"
w = 0.42
l = 0.15
fingers = 1

[comparator.logic_p]
type = "pfet_01v8"
w = 0.84
l = 0.15
fingers = 1
