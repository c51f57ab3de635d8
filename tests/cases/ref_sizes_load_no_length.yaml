# the row's capacitor without its length
reference:
  units: 4
  load:
    device: nfet_01v8
    w: 4
    count: 8
timing:
  units: 4
