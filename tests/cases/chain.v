// hilo-corner whole-path check: six-stage inv_1 / nand2_1 chain from `in` to `out`.
// `en` is held at logic 1 (set_case_analysis in sta, tied to VPWR in SPICE), so each
// nand2 acts as an inverter on its A pin. Net n2 fans out to two inverters (u3 on the
// path, u3s off it) so the stage loads differ along the path.
module chain (in, en, out);
  input in;
  input en;
  output out;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire n5;
  wire side;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(en), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__inv_1 u3s (.A(n2), .Y(side));
  sky130_fd_sc_hd__nand2_1 u4 (.A(n3), .B(en), .Y(n4));
  sky130_fd_sc_hd__inv_1 u5 (.A(n4), .Y(n5));
  sky130_fd_sc_hd__nand2_1 u6 (.A(n5), .B(en), .Y(out));
endmodule
