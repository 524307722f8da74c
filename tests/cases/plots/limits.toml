# Limits of the plot script's test run

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "gain_hi"
figure = "sp.gain_hi_db"
min = 7
unit = "dB"
cell = "nitrel_out"
about = "high-range gain at 4.5 GHz; extracted core"

[[spec]]
name = "s11_hi"
figure = "sp.s11_hi_db"
max = -10
unit = "dB"
about = "input reflection at 4.5 GHz, high range"

[[spec]]
name = "gain_step"
figure = "sp.step_db"
min = 8.5
max = 11.5
unit = "dB"
about = "high-range gain minus low-range gain"

[[spec]]
name = "p1db"
figure = "model.p1db_dbm"
min = 2
unit = "dBm"
about = "output P1dB, from the model"

[[spec]]
name = "model_gain"
figure = "model.gain_err_db"
max = 0.5
unit = "dB"
about = "model's gain against the transistors"

[[spec]]
name = "il_seg"
figure = "balun.il_seg_db"
min = 1.115
max = 1.125
unit = "dB"
about = "minimum insertion loss of the segmented balun"

[[spec]]
name = "il_plain"
figure = "balun.il_plain_db"
min = 1.555
max = 1.565
unit = "dB"
about = "minimum insertion loss of the plain winding"

[[spec]]
name = "gain_plain_model"
figure = "model.gain_plain_db"
stretch = true
unit = "dB"
about = "gain with the plain winding, from the model"
