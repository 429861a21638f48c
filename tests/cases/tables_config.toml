[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 85

[[cell]]
name = "hold_core"
layout = "build/layout/hold_core.gds"

[[bench]]
name = "wake"
deck = "benches/wake.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[spec]]
name = "wake_time"
about = "Wake-up to within 1 mV of final"
figure = "wake.wake_us"
max = 10
unit = "us"
at = { vin = [0.25, 0.35] }

[[spec]]
name = "function_corners"
about = "Settled output minus input after wake-up"
figure = "wake.error_mv"
min = -2
max = 2
unit = "mV"
at = { vin = [0.25, 0.35] }

[[spec]]
name = "wake_mismatch"
about = "Output minus input over mismatch, slow cold only"
figure = "wake.error_mv"
min = -5
max = 5
unit = "mV"
samples = 30
statistic = "3sigma"
corners = ["slow_cold"]
reason = "a test row at one corner"
at = { vin = 0.3 }

[[spec]]
name = "loop_stability"
about = "Output buffer phase margin"
figure = "loop.phase_margin_deg"
min = 60
unit = "deg"

[[spec]]
name = "core_area"
about = "Drawn hold core area"
figure = "hold_core.area_um2"
unit = "um2"
stretch = true

[[spec]]
name = "model_agreement"
about = "Model against transistors"
figure = "model.error_mv"
min = -0.3
max = 0.3
unit = "mV"
