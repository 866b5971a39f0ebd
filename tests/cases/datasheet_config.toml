include = "tests/cases/datasheet_limits.toml"

[[cell]]
name = "phase_frontend"
layout = "build/layout/phase_frontend.gds"
schematic = "cells/phase_frontend.spice"

[[bench]]
name = "offset"
deck = "benches/offset.sp"
cell = "comparator"

[[bench]]
name = "decision"
deck = "benches/decision.sp"
cell = "comparator"

[[bench]]
name = "levels"
deck = "benches/levels.sp"
cell = "cdac"

[[bench]]
name = "conversion"
command = ".venv/bin/python benches/conversion.py"
cell = "phase_frontend"

[[bench]]
name = "codes"
deck = "benches/codes.sp"
cell = "phase_frontend"

[[spec]]
name = "cdac_level"
about = "Worst DAC level, the cdac alone"
figure = "levels.level_error_pct"
cell = "cdac"
max = 1
unit = "%"
samples = 3
corners = ["tt", "ss"]

[[spec]]
name = "trip_point"
about = "Systematic offset"
figure = "decision.trip_mv"
cell = "comparator"
min = -1
max = 1
unit = "mV"
corners = ["tt", "ss"]

[[spec]]
name = "wrong_decisions"
about = "Wrong raw decisions"
figure = "codes.wrong_decisions"
cell = "phase_frontend"
max = 0
corners = ["tt", "ss"]
