[[spec]]
name = "settling"
figure = "settle.error_mv"
max = 2
unit = "mV"
about = "settling, 0.5 V steps into 5 pF after a 100 ns wake"

[[spec]]
name = "plate_floor"
figure = "power.plate_floor_v"
min = -0.2
unit = "V"
about = "lowest hold plate after gate-off"

[[spec]]
name = "stability"
figure = "stability.pm_deg"
min = 55
unit = "deg"
about = "phase margin of each buffer, 1 to 10 pF"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 4
unit = "mV"
about = "offset, column to column"

[[spec]]
name = "noise_300uv"
figure = "noise.total_uv"
max = 300
unit = "uV"
stretch = true
about = "noise at most 300 uV"

[[spec]]
name = "model_agreement"
figure = "model.agree_mv"
max = 2
unit = "mV"
about = "settled differential output, model against transistors"
