[ring_pair]
rings = [{kind = "nwell", net = "vss"}]
planes = []
matched = [["da", "db"]]
