module obringdelay_inverters (
    input        a,
    input  [1:0] b,
    output [3:0] taps,
    output       a_inverted,
    output [1:0] b_inverted,
    output [1:0] b_restored
);

    // open chain, tapped after every stage
    assign taps[0] = ~a;
    assign taps[1] = ~taps[0];
    assign taps[2] = ~taps[1];
    assign taps[3] = ~taps[2];

    assign a_inverted = ~a;

    assign b_inverted = ~b;
    assign b_restored = ~b_inverted;

endmodule
