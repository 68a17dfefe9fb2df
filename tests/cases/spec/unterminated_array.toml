# array without its closing bracket

[vars]
strike_charges_fc = [
    10,
    20,
