include = "config/jerboa_iq.limits.toml"

[[bench]]
name = "function"
deck = "bench/function.sp"

[[bench]]
name = "band"
deck = "bench/band.sp"

[[bench]]
name = "startup"
command = "python3 bench/startup.py"

[[bench]]
name = "model"
command = "python3 bench/model.py"

[[bench]]
name = "spur"
command = "python3 bench/spur.py"

[[bench]]
name = "phase_noise"
command = "python3 bench/phase_noise.py"

[[bench]]
name = "logic"
command = "python3 bench/logic.py"
no_corners = "jerboa_cal runs in Icarus against a behavioural ring"
