# Made-up limits for the results table's tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40

[[spec]]
name = "gm"
about = "Differential Gm at 1 GHz"
figure = "sparam.gm_1g_ms"
min = 30
unit = "mS"

[[spec]]
name = "nf"
about = "Noise figure at 1 GHz"
figure = "noise.nf_1g_db"
max = 5
unit = "dB"

[[spec]]
name = "gm_mismatch"
about = "Differential Gm at 1 GHz on every mismatch sample"
figure = "sparam.gm_1g_ms"
min = 30
unit = "mS"
samples = 2

[[spec]]
name = "model_gm"
about = "Model against transistors"
figure = "model.gm_error_db"
max = 1
unit = "dB"

[[spec]]
name = "s11_3g_stretch"
about = "Worst S11 to 3 GHz"
figure = "sparam.s11_max_3g_db"
max = -10
unit = "dB"
stretch = true
