# test case: two reference capacitors of no length
cell:
  device: nfet_01v8
  mw:
    w: 0.84
    l: 0.23
  ms:
    w: 0.42
    l: 0.29
  mr:
    w: 0.42
    l: 0.15
sense_amplifier:
  input:
    device: nfet_01v8
    w: 4
    l: 0.5
  latch_n:
    device: nfet_01v8
    w: 1
    l: 0.5
  latch_p:
    device: pfet_01v8
    w: 1
    l: 0.5
reference:
  units: 3
  load:
    device: nfet_01v8
    w: 4
    l: 0
    count: 2
  precharge: 9
  position: 0.39
timing:
  units: 1
  drop_mv: 300
