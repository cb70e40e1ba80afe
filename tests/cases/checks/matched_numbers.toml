[pair_abba]
rings = []
planes = []
matched = [[1, 2]]
