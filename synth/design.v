module obringdelay_mapping (
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    output [3:0] sum,
    output       carry_out,
    output       equal,
    output       less,
    output       parity
);

    assign {carry_out, sum} = a + b + carry_in;

    // unsigned compare
    assign equal = a == b;
    assign less  = a < b;

    assign parity = ^{a, b};

endmodule
