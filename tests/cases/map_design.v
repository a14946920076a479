// ---------------------------------------------------------------------------
// map_design.v : combinational design for the mapping check
// ---------------------------------------------------------------------------
module map_design (
    input  [3:0] a,
    input  [3:0] b,
    input        select,
    output [3:0] y,
    output       parity,
    output       equal
);

    assign y      = select ? (a & ~b) : (a | b);
    assign parity = ^a;
    assign equal  = a == b;

endmodule
