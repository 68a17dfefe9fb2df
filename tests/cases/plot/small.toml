# Study settings beside the small spec

[vars]
strike_multiples = [1.5, 3]
strike_bisect_fc = [0, 2000]
strike_bisect_steps = 12
noise_wide_widths_ps = [600]
noise_bisect_steps = 7
