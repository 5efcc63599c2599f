# The project's configuration with rows of the pulses, exits, idle and wake benches as the datasheet expects
# them; their figures' names are made up for the datasheet's tests.
include = "../../../signoff/spals.toml"

[[spec]]
name = "undriven"
figure = "pulses.undriven_ns"
max = 0.5
unit = "ns"

[[spec]]
name = "undriven_mismatch"
figure = "pulses.undriven_ns"
max = 0.5
unit = "ns"
samples = 30

[[spec]]
name = "gate_transit"
figure = "pulses.gate_transit_ns"
max = 1
unit = "ns"

[[spec]]
name = "gate_transit_mismatch"
figure = "pulses.gate_transit_ns"
max = 1
unit = "ns"
samples = 30

[[spec]]
name = "pulse_distortion"
figure = "pulses.distortion_ps"
max = 100
unit = "ps"

[[spec]]
name = "pulse_distortion_mismatch"
figure = "pulses.distortion_ps"
max = 100
unit = "ps"
samples = 30

[[spec]]
name = "exit_undriven"
figure = "exits.undriven_ns"
max = 0.5
unit = "ns"

[[spec]]
name = "exit_gate_transit"
figure = "exits.gate_transit_ns"
max = 1
unit = "ns"

[[spec]]
name = "static_current_mismatch"
figure = "idle.istatic_ua"
max = 5
unit = "uA"
samples = 30
corners = ["ff_hot"]

[[spec]]
name = "wake_clear"
figure = "wake.uncleared_flops"
max = 0
unit = "flops"
corners = ["tt", "ss_hot"]
