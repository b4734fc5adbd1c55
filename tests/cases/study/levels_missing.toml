[library]
levels = {A = ["vdd - 0.40", "vdd"]}
