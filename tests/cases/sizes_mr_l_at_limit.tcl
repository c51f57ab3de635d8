mr_l 0.15
