# Small study spec for the plot tests

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.6
temp = 100

[vars]
chain_stages = 2
strike_charges_fc = [20, 60]
noise_heights_vdd = [0.2, 0.4, 0.6, 0.8, 1.0]
noise_widths_ps = [20, 100, 300]
