// ============================================================================
// vi_tie.v    constant high and low
// ============================================================================

module vi_tie (
    output HI,
    output LO
);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
