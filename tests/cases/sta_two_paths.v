// a to y through three inverters, b to z through one
module sta_deep_first (a, b, y, z);
  input a, b;
  output y, z;
  wire n1, n2;

  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(y));
  sky130_fd_sc_hd__inv_1 u4 (.A(b), .Y(z));
endmodule

// a to y through one inverter, b to z through three
module sta_deep_last (a, b, y, z);
  input a, b;
  output y, z;
  wire n1, n2;

  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));
  sky130_fd_sc_hd__inv_1 u2 (.A(b), .Y(n1));
  sky130_fd_sc_hd__inv_1 u3 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u4 (.A(n2), .Y(z));
endmodule
