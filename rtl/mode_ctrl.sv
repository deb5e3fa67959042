// ------------------------------------------------------------------------
// mode_ctrl.sv   EN, TM1, TM0 mode decoder
// ------------------------------------------------------------------------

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

    wire  gate1;
    wire  gate0;
    logic test_n;
    logic inject;

    // TM gating
    // TM1 and TM0 may float while EN is low, so each pin must reach only the
    // gate of its own NAND with EN. The two NANDs are kit cells instanced
    // here, which the flow keeps as they are and never buffers.
    sky130_fd_sc_hd__nand2_1 gate_tm1 (.A(en), .B(tm1), .Y(gate1));
    sky130_fd_sc_hd__nand2_1 gate_tm0 (.A(en), .B(tm0), .Y(gate0));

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
