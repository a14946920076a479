// ---------------------------------------------------------------------------
// paths_undriven.v : a NAND side input that no cell or port drives
// ---------------------------------------------------------------------------
module paths_undriven (in, out);
    input  in;
    output out;
    wire   n1, floating;

    elt_inv_x1 u1 (.A(in), .Y(n1));
    elt_nand2  u2 (.A(n1), .B(floating), .Y(out));
endmodule
