kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85

[[spec]]
name = "function"
figure = "function.swing_mvpp"
min = 800
unit = "mV"
about = "I/Q differential swing at the mixer gates, whole analog circuit"

[[spec]]
name = "startup_time"
figure = "startup.swing_ns"
max = 20
unit = "ns"
about = "Full output swing after enable, whole circuit with the logic, short window"

[[spec]]
name = "calibration_time"
figure = "model.final_us"
max = 4
unit = "us"
about = "Code final after reset release, model with the real logic, 32-cycle window"

[[spec]]
name = "supply_spur"
figure = "spur.spur_dbc"
max = -20
unit = "dBc"
about = "Spur from 10 mV at 1 MHz on the 3.3 V input, model of regulator rejection and pushing"

[[spec]]
name = "supply_spur_stretch"
figure = "spur.spur_dbc"
max = -30
unit = "dBc"
stretch = true

[[spec]]
name = "phase_noise"
figure = "phase_noise.pn_1mhz_dbc_hz"
max = -84
unit = "dBc/Hz"
about = "Phase noise at 1 MHz offset, model estimate from ISF and .noise"
corners = ["tt"]

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "Failed checks of the cocotb bench around the model"
corners = ["tt"]
