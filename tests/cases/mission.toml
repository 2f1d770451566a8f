# The mission's cells, as the developers' guide names them. A cell the default sample (config/spine.toml) does not
# characterise is a row of GAPS.md until it does (tests/test_mission.py).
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
