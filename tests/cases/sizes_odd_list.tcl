mw_w 0.42 mw_l
