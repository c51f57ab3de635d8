# a quoted device name that is never closed
reference:
  units: 4
  load:
    device: "nfet_01v8
    w: 4
    l: 0.8
    count: 8
timing:
  units: 4
