# the row's capacitor in a device that the layout does not draw
reference:
  units: 4
  load:
    device: pfet_01v8
    w: 4
    l: 0.8
    count: 8
timing:
  units: 4
