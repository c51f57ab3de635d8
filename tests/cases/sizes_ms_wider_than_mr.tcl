ms_w 0.84
