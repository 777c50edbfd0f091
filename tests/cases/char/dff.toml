# ------------------------------------------------------------------
# dff.toml    stand-in flip-flop for the tpad.char tests
# ------------------------------------------------------------------

[library]
name                  = "test"
input_threshold_pct   = 50
output_threshold_pct  = 50
slew_lower_pct        = 20
slew_upper_pct        = 80
max_step_ps           = 20
search_step_ps        = 2
search_finest_ps      = 0.5
pushout_pct           = 10
glitch_pct            = 10

[[cell]]
name             = "test_dfrq"
ports            = "D CLK RESET_B Q VDD VSS"
power            = "VDD"
ground           = "VSS"
area             = 48.9888
settle_ns        = 1.5
settle_ns_per_pf = 40

[cell.ff]
state      = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "D"
clear      = "!RESET_B"

[cell.pins.D]
direction           = "input"
slews_ns            = [0.05]
constraint_slews_ns = [0.05]

[cell.pins.CLK]
direction           = "input"
slews_ns            = [0.05]
constraint_slews_ns = [0.05]

[cell.pins.RESET_B]
direction           = "input"
slews_ns            = [0.05]
constraint_slews_ns = [0.05]

[cell.pins.Q]
direction = "output"
function  = "IQ"
loads_pf  = [0.005]
