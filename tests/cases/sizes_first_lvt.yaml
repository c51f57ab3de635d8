# test case: the first sizes of the cell table with MS and MR in nfet_01v8_lvt
cell:
  device: nfet_01v8
  read_device: nfet_01v8_lvt
  mw:
    w: 0.42
    l: 0.18
  ms:
    w: 0.42
    l: 0.5
  mr:
    w: 0.42
    l: 0.15
