kind = "models"
kit = "ihp-sg13g2"

[library]
cells = ["demo_amp", "demo_bias"]
schematic = "cells/{cell}.sp"

[[bench]]
name = "amp"
deck = "benches/amp.sp"

[[bench]]
name = "model"
command = "python3 -m khobridge.model"

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 40
unit = "dB"
about = "Open-loop gain; at every corner"

[[spec]]
name = "gain_stretch"
figure = "amp.gain_db"
min = 45
unit = "dB"
stretch = true
about = "Open-loop gain, stretch goal"

[[spec]]
name = "model_agreement"
figure = "model.noise_agree_db"
min = -1.5
max = 1.5
unit = "dB"
about = "Model against transistors"
