# a quoted device name that is never closed
timing_detector:
  detector_p:
    device: "pfet_01v8_lvt
    w: 4
    l: 0.35
  detector_n:
    device: nfet_01v8
    w: 0.42
    l: 0.3
