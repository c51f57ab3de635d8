# three reference units and two timing units, one capacitor a row
reference:
  units: 3
  load:
    device: nfet_01v8
    w: 4
    l: 0.8
    count: 8
timing:
  units: 2
