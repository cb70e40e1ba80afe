[pair_abba]
rings = []
planes = []
