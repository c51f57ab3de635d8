# test case: the limits file named does not exist
# Sizing specification of gc3t_array for rajcellsizer size. The limits are
# read from the locked specification table through the rows named here; the
# targets and assumptions below are the design's own.

kit: sky130A
limits: ../../signoff/missing.limits.toml

rows:
  retention: retention_85c
  write_time: write_time
  swing: read_swing
  access: read_access
  offset: offset_sigma
  area: cell_area
  # the binding mismatch rows, whose 30 samples of the whole block set how far
  # the worst cell lies from nominal
  retention_mismatch: retention_85c_mismatch
  swing_mismatch: read_swing_mismatch

# the generator that draws the cell, for its area
layout: ../../layout/gc3t_cell.tcl

# every supply of the block's range is crossed with each corner and temperature
supplies: [1.62, 1.8, 1.98]

targets:
  # hand retention at every hot condition, as a multiple of the limit
  retention_margin: 3
  # hand write time at every condition, as a fraction of the limit; the rest
  # is left to the row driver and to mismatch of the write device
  write_fraction: 0.5
  offset_sigma_mv: 6
  # hand retention of the worst cell over the mismatch samples at every hot
  # condition, as a multiple of the limit; the worst cell already takes every
  # device at its own worst, and the half above the limit is left for the
  # disturb pattern and the coupling that the hand figure leaves out
  worst_cell_retention_margin: 1.5
  # weakest-sample swing at every condition, as a multiple of the limit
  swing_margin: 1

assumptions:
  rows: 8
  columns: 8
  write_pulse_ns: 3
  # the write row's final level is the one reached at the end of a 20 ns pulse
  settle_pulse_ns: 20
  # The timing bitline samples when a fresh 1 has dropped by the timing drop,
  # which the sizing chooses. t_RS is the latest such edge at the read access
  # corners, which leaves the rest of the read access to the row driver, the
  # latch and the output. Where the timing bitline has not fired within the
  # maximum delay, the latch fires.
  sampling_time_ns: 3
  maximum_delay_ns: 20
  # least input of the NMOS StrongARM pair behind its isolation switches (V)
  amplifier_common_mode_v: 0.8
  # wiring on SN and on RBL for each row, from signoff's extraction of gc3t_cell
  # drawn at the sizes of specs/gc3t_sizes.yaml (the total capacitance of the
  # extracted net less the device terminals); a new drawing is extracted again
  # and the figures carried back here until the sizes repeat
  sn_wiring_ff: 0.46
  rbl_wiring_ff: 0.49
  # Until gc3t_sa is drawn the benches stand in for it on every read line
  # with a capacitor on each amplifier input, a pfet_01v8 isolation switch, a
  # half-width pfet_01v8 dummy switch on the amplifier side and a pfet_01v8
  # precharge device (W and L in um); the sizing takes the lines' load from
  # these devices' tables.
  amplifier_input_ff: 10
  isolation_switch_um: [4, 0.15]
  isolation_dummy_um: [2, 0.15]
  precharge_um: [1, 0.15]
  latch_gain: 4

choices:
  cell_device: nfet_01v8
  # MS and MR are sized in the cell device and in this one
  comparison_device: nfet_01v8_lvt
  # largest counts tried for the reference and timing units of a row
  reference_units_max: 4
  timing_units_max: 4
  # MOS capacitors that load RBL_REF, setting the reference position, and
  # RBL_TIM, so that it carries its units' share of the data lines' load
  load_device: nfet_01v8
  load_width_um: 4
  load_count_max: 8
  cell_widths_um: [0.42, 0.63, 0.84, 1.0]
  # a longer write device grows the cell past its read strip
  mw_max_length_um: 0.3
  # the read device stays at the shortest length, for the largest read current
  mr_length_um: 0.15
  amplifier_device: nfet_01v8
  latch_p_device: pfet_01v8
  latch_min_width_um: 1.0
  latch_min_length_um: 0.5
