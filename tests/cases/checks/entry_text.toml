pair_abba = "da db"
