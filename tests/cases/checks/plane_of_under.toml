[am2]
rings = []
planes = [{layer = "Metal4", net = "vss", under = "MIM", of = "hold"}]
matched = []
