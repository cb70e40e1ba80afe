[am2]
rings = []
planes = [{layer = "Metal4", net = "vss", under = "Metal2", of = ""}]
matched = []
