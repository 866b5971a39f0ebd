kit = "sky130A"
[comparator
ibias_ua = 1.0
