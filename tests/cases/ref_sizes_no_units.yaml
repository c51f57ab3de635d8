# the reference section without its unit count
reference:
  load:
    device: nfet_01v8
    w: 4
    l: 0.8
    count: 8
timing:
  units: 4
