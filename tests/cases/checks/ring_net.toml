[ring_pair]
rings = [{kind = "ptap"}]
planes = []
matched = [["da", "db"]]
