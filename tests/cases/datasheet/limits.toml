# two corners and three rows for the datasheet table's tests
kind = "models"
kit = "nokit"

[[corner]]
name = "tt"

[[corner]]
name = "slow"

[[spec]]
name = "pump_mismatch"
figure = "pump.mismatch_pct"
max = 1.0
unit = "%"
about = "Up/down mismatch, untrimmed (schematic)"

[[spec]]
name = "pump_margin"
figure = "pump.pm_deg"
min = 45
unit = "deg"
about = "Amplifier phase margin (schematic)"

[[spec]]
name = "jitter"
figure = "noise.rj_ps"
max = 4
unit = "ps"
corners = ["tt"]
about = "Integrated random jitter, an estimate (model)"
