fragment = "tests/cases/probe_device.spice"

[tank]
nodes = ["tkp", "tkn"]
centre_tap = "ct"
tail_gate = "tg"

[settle]
time_ns = 30
window_ns = 1.5
max_step_ps = 1.0
start_capacitance_ff = 622

[kick]
phases = 16
fraction = 1e-2
wait_ns = 0.1
recover_ns = 1.5
measure_periods = 12

[[kick.node]]
name = "tkp"
capacitance_ff = 622

[[stationary]]
sense = "diff"
sources = { tank_loss = ["rtank"] }

[[ignore]]
name = "common_mode"
sense = "diff"
instances = ["rcm"]
reason = "damps the common mode only, so it drives no differential current"

[[device]]
name = "probe"
instance = "xprobe"
d = "tkp"
g = "tkn"
s = "probe_s"
b = "probe_s"
isf = "tkp"
