mw_l 0.18um
