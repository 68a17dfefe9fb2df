# inline table

corner = { name = "tt", vdd = 1.8 }
