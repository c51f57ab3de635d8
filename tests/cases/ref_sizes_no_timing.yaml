# no timing section
reference:
  units: 4
  load:
    device: nfet_01v8
    w: 4
    l: 0.8
    count: 8
