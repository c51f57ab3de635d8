mw_ww 0.5
