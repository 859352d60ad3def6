// ctrl: trim code gated by the enable, both polarities for the level shifters

module ctrl (
    input  logic [5:0] TRIM,
    input  logic       EN,
    output logic [5:0] B,
    output logic [5:0] BB,
    output logic       ENO,
    output logic       ENOB
);

    logic [5:0] gated;

    // trim bits gated by EN
    assign gated = TRIM & {6{EN}};
    assign B     = gated;
    assign BB    = ~gated;

    // enable, both polarities
    assign ENO   = EN;
    assign ENOB  = ~EN;

endmodule
