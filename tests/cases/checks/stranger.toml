[pair_abba]
rings = []
planes = []
matched = [["da", "db"]]
shield = true
