# one capacitor fewer than the rows, so the row carries none
reference:
  units: 4
  load:
    device: nfet_01v8
    w: 4
    l: 0.8
    count: 7
timing:
  units: 4
