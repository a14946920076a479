// ---------------------------------------------------------------------------
// chain.v : ten stages through every ELT cell kind
// ---------------------------------------------------------------------------
// Side inputs are ports, because their levels follow the state that each
// library records for the arc; the path deck drives them from DC sources.
// Instances named l* are off-path loads, whose outputs are left open.
module chain (
    input  in,
    input  side_u2_B, side_u3_A, side_u4_A0, side_u4_A1, side_u5_A1, side_u5_S,
    input  side_u7_TE_B, side_u9_A,
    input  side_l2_A, side_l3_B, side_l4_A0, side_l4_S, side_l7_B,
    output out
);

    wire n1, n2, n3, n4, n5, n6, n7, n8, n9;
    wire open_l1, open_l2, open_l3, open_l4, open_l5, open_l6, open_l7;

    // path
    elt_inv_x1 u1  (.A(in), .Y(n1));
    elt_nand2  u2  (.A(n1), .B(side_u2_B), .Y(n2));
    elt_nor2   u3  (.A(side_u3_A), .B(n2), .Y(n3));
    elt_mux2   u4  (.A0(side_u4_A0), .A1(side_u4_A1), .S(n3), .X(n4));
    elt_mux2   u5  (.A0(n4), .A1(side_u5_A1), .S(side_u5_S), .X(n5));
    elt_inv_x4 u6  (.A(n5), .Y(n6));
    elt_ebufn  u7  (.A(n6), .TE_B(side_u7_TE_B), .Z(n7));
    elt_inv_x1 u8  (.A(n7), .Y(n8));
    elt_nand2  u9  (.A(side_u9_A), .B(n8), .Y(n9));
    elt_inv_x1 u10 (.A(n9), .Y(out));

    // off-path loads: fanout of two on n1, n5 and n7, three on n3 and n6
    elt_inv_x1 l1 (.A(n1), .Y(open_l1));
    elt_nand2  l2 (.A(side_l2_A), .B(n3), .Y(open_l2));
    elt_nor2   l3 (.A(n3), .B(side_l3_B), .Y(open_l3));
    elt_mux2   l4 (.A0(side_l4_A0), .A1(n5), .S(side_l4_S), .X(open_l4));
    elt_inv_x1 l5 (.A(n6), .Y(open_l5));
    elt_inv_x1 l6 (.A(n6), .Y(open_l6));
    elt_nand2  l7 (.A(n7), .B(side_l7_B), .Y(open_l7));

endmodule
