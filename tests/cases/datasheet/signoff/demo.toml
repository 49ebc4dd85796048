[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40

[library]
cells = ["amp"]
schematic = "cells/{cell}.spice"

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 60
unit = "dB"
about = "amplifier with its drawn cell extracted"

[[spec]]
name = "noise"
figure = "noise.input_uv"
max = 170
unit = "uV"
about = "schematic alone"

[[spec]]
name = "drawn_gbw"
figure = "ota.gbw_mhz"
min = 120
unit = "MHz"
about = "the drawn cell alone"

[[spec]]
name = "sndr_model"
figure = "model.sndr_db"
min = 60
unit = "dB"
about = "model not built"
