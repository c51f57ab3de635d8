# latch_n width written with its unit
sense_amplifier:
  input:
    device: nfet_01v8
    w: 4
    l: 0.5
  input_fingers: 4
  input_dummy:
    device: nfet_01v8
    w: 1
    l: 0.5
  tail:
    device: nfet_01v8
    w: 0.63
    l: 0.15
  latch_n:
    device: nfet_01v8
    w: 1um
    l: 0.5
  latch_p:
    device: pfet_01v8
    w: 1
    l: 0.5
  reset:
    device: pfet_01v8
    w: 0.42
    l: 0.15
  isolation:
    device: pfet_01v8
    w: 4
    l: 0.15
  isolation_dummy:
    device: pfet_01v8
    w: 2
    l: 0.15
  precharge:
    device: pfet_01v8
    w: 0.42
    l: 0.15
  buffer_n:
    device: nfet_01v8
    w: 0.84
    l: 0.15
  buffer_p:
    device: pfet_01v8
    w: 0.84
    l: 0.15
  sr_n:
    device: nfet_01v8
    w: 0.84
    l: 0.15
  sr_p:
    device: pfet_01v8
    w: 0.84
    l: 0.15
