// ------------------------------------------------------------------
// adder_parity.v  4-bit adder and 8-bit parity tree
// ------------------------------------------------------------------
// The carry input keeps constants out of the mapped netlist, because
// the hedrift libraries hold no tie cells.

module adder_parity (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       cin,
    input  wire [7:0] d,
    output wire [3:0] sum,
    output wire       cout,
    output wire       parity
);

    assign {cout, sum} = a + b + cin;
    assign parity      = ^d;

endmodule
