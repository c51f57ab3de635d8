mw_l 0.2 ms_l 0.6
