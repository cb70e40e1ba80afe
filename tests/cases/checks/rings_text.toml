[pair_abba]
rings = "ptap"
planes = []
matched = [["da", "db"]]
