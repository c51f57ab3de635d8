# two reference units and three timing units, one capacitor a row
reference:
  units: 2
  load:
    device: nfet_01v8
    w: 4
    l: 0.8
    count: 8
timing:
  units: 3
