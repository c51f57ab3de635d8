# test case: MS and MR in a device the kit does not have
cell:
  device: nfet_01v8
  read_device: nfet_01v8_nokit
  mw:
    w: 0.42
    l: 0.18
  ms:
    w: 0.42
    l: 0.5
  mr:
    w: 0.42
    l: 0.15
