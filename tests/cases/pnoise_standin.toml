fragment = "tests/cases/pnoise_standin.spice"

[tank]
nodes = ["tkp", "tkn"]
centre_tap = "ct"
tail_gate = "tg"

[settle]
time_ns = 25
window_ns = 1.5
max_step_ps = 1.0
start_capacitance_ff = 500

[kick]
phases = 16
fraction = 1e-2
wait_ns = 0.1
recover_ns = 2.0
measure_periods = 10

[[kick.node]]
name = "tkp"

[[kick.node]]
name = "ct"
counter = false

[[device]]
name = "pair_p"
instance = "xm1"
d = "tkp"
g = "tkn"
s = "0"
b = "0"
isf = "tkp"

[[device]]
name = "pair_n"
instance = "xm2"
d = "tkn"
g = "tkp"
s = "0"
b = "0"
isf = "tkn"

[[stationary]]
sense = "diff"
sources = { tank_loss = ["rtank"], varactors = ["xvp", "xvn", "rvgp", "rvgn"] }

[[stationary]]
sense = "ct"
tail_path = true
sources = { reference = ["xref"], filter = ["rfilt"], tail = ["xtail"] }

[[fm]]
name = "varactor_gate"
nodes = ["vgp", "vgn"]
step_mv = 10
