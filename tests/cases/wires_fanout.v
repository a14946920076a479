module wires_fanout (a, y1, y2, y3);
  input a;
  output y1, y2, y3;
  wire fan;

  sky130_fd_sc_hd__inv_1 drive (.A(a), .Y(fan));
  sky130_fd_sc_hd__inv_1 load1 (.A(fan), .Y(y1));
  sky130_fd_sc_hd__inv_1 load2 (.A(fan), .Y(y2));
  sky130_fd_sc_hd__inv_1 load3 (.A(fan), .Y(y3));
endmodule
