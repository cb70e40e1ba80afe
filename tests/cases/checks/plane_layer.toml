[caparray_4]
rings = []
planes = [{layer = "GatPoly", net = "vss", under = "MIM"}]
matched = [["a", "b"]]
