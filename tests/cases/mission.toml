# What the mission names, as the developers' guide and the issues name it. Each cell and each item is built (the
# default sample characterises the cell; the item's probe in tests/test_mission.py finds it in the build, the
# sample or the reports) or a row of GAPS.md, never both (tests/test_mission.py).
cells = [
  "sky130_fd_sc_hd__a2111oi_1",
  "sky130_fd_sc_hd__mux2i_2",
  "sky130_fd_sc_hd__fa_1",
  "sky130_fd_sc_hd__xnor3_1",
  "sky130_fd_sc_hd__nand4b_4",
  "sky130_fd_sc_hd__o32ai_2",
  "sky130_fd_sc_hd__ebufn_8",
  "sky130_fd_sc_hd__clkbuf_8",
  "sky130_fd_sc_hd__inv_1",
  "sky130_fd_sc_hd__nand2_1",
  "sky130_fd_sc_hd__buf_1",
]

[[items]]
probe = "non_unate"
what = "non-unate arcs: a positive_unate and a negative_unate timing group of one related pin (issue 19)"

[[items]]
probe = "multi_output"
what = "multi-output cells: each output pin with its own function and arcs (fa_1's COUT and SUM, issue 19)"

[[items]]
probe = "three_state"
what = "three-state arcs: three_state_enable and three_state_disable groups (ebufn_8, issue 20)"

[[items]]
probe = "processes"
what = "processes ss and ff as an axis of the characterisation (issue 23)"

[[items]]
probe = "shipped_corners"
what = "comparison with every shipped sky130_fd_sc_hd corner inside the fitted range (issue 23)"

[[items]]
probe = "extracted"
what = "extracted netlists of every cell, LVS-clean, and the library built from them (issue 24)"

[[items]]
probe = "chain8"
what = "the whole-path chain through the eight mission cells, OpenSTA and logical effort against ngspice (issue 21)"

[[items]]
probe = "datasheet"
what = "the datasheet with plots: 1/g against supply and temperature, inversion supply per arc, error histograms (issue 25)"

[[items]]
probe = "sdf_triplets"
what = "SDF with (min:typ:max) triplets and INTERCONNECT entries (issue 22)"

[[items]]
probe = "verilog_power_pins"
what = "Verilog models with power pins (USE_POWER_PINS) and a three-state model (issue 22)"

[[items]]
probe = "length_fault"
what = "the planted fault 'one transistor's length doubled', caught by value"

[[items]]
probe = "htree"
what = "later release: clock H-tree skew across a thermal gradient against ngspice at near-threshold supply"

[[items]]
probe = "sequential"
what = "later release: sequential cells (setup, hold, clock-to-output arcs)"

[[items]]
probe = "hdll"
what = "later release: the sky130_fd_sc_hdll twins of the cells"
