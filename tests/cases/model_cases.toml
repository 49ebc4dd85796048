# Synthetic model parameters with answers that follow from their equations.

[base]
static = [0.0, 1.0]
gain_mid = 1000.0
gain_swing = 1000.0
beta = 0.85
ron_volts = [0.45, 1.25]
ron_ohms = [20.0, 20.0]
series_ohms = 80.0
capacitance = 2.5e-12
tau = 1e-9
slew = 5e7
hold_time = 48e-9
sampled_noise = 0.0
hold_noise = 0.0
trim_step = 0.7e-3
edge_delay = 0.0

[[gain]]
slope = 0.99

[[gain]]
slope = 0.95
offset = 2e-3

[[cubic]]
a3 = 1.6e-4  # near -90 dBc at 0.8 V peak

[[cubic]]
a3 = -2.5e-3  # near -66 dBc

[[cubic]]
a3 = 0.2  # near -28 dBc, where the fundamental's own compression shows

[[noise]]
sampled_noise = 100e-6
hold_noise = 0.0

[[noise]]
sampled_noise = 70e-6
hold_noise = 130e-6

[[noise]]
sampled_noise = 0.0
hold_noise = 1e-3
