# array cut short by the next key

[vars]
strike_charges_fc = [10, 20,
    30
strike_tau_rise_ps = 5
