[library]
levels = {Y = ["vdd - 0.34", "vdd - 0.5"]}
