// ------------------------------------------------------------------------
// mode_ctrl.sv   EN, TM1, TM0 mode decoder
// ------------------------------------------------------------------------

// TM1 and TM0 may float while EN is low, so each must reach nothing but its
// NAND with EN. Keep that gate structure through synthesis, and do not let
// the flow insert buffers on the input ports.
module mode_ctrl (
    input  logic en,
    input  logic tm1,
    input  logic tm0,
    output logic ena,
    output logic enb,
    output logic tst,
    output logic tstb,
    output logic inj,
    output logic injb
);

    logic gate1;
    logic gate0;
    logic test_n;
    logic inject;

    // TM gating
    assign gate1  = ~(en & tm1);
    assign gate0  = ~(en & tm0);

    // decode
    assign test_n = ~(gate1 ^ gate0);
    assign inject = ~gate1 & gate0;

    // drivers
    assign tst    = ~test_n;
    assign tstb   = test_n;
    assign inj    = inject;
    assign injb   = ~inject;
    assign ena    = en;
    assign enb    = ~en;

endmodule
