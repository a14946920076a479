// ---------------------------------------------------------------------------
// paths_escaped_names.v : instances and a net named as Yosys may name them
// ---------------------------------------------------------------------------
module paths_escaped_names (in, out);
    input  in;
    output out;
    wire   \7n ;

    elt_inv_x1 \1u  (.A(in), .Y(\7n ));
    elt_inv_x1 \$u2  (.A(\7n ), .Y(out));
endmodule
