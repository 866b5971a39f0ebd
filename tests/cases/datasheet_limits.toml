kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 85

[[spec]]
name = "offset_sigma"
about = "Comparator offset, one sigma"
figure = "offset.offset_mv"
cell = "comparator"
max = 5
unit = "mV"
samples = 3
statistic = "sigma"
corners = ["tt", "ss"]

[[spec]]
name = "decision_time"
about = "Decision time at 1 mV overdrive"
figure = "decision.decision_ns"
cell = "comparator"
max = 40
unit = "ns"
corners = ["tt", "ss"]

[[spec]]
name = "dac_level"
about = "Worst DAC level error"
figure = "conversion.level_error_pct"
cell = "phase_frontend"
max = 1
unit = "%"
samples = 3
corners = ["tt", "ss"]

[[spec]]
name = "enob"
about = "Phase ENOB"
figure = "conversion.enob"
cell = "phase_frontend"
min = 4.6
unit = "bit"
samples = 3
corners = ["tt", "ss"]

[[spec]]
name = "area"
about = "Area of the front end"
figure = "phase_frontend.area_um2"
max = 10000
unit = "um2"
