// ------------------------------------------------------------------------
// logic_tb.sv   mode decoder testbench and reset test
// ------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;

    logic       en;
    logic       tm1;
    logic       tm0;
    logic       ena, enb, tst, tstb, inj, injb;
    logic [5:0] outputs;
    logic [5:0] expected;

    int failures       = 0;
    int reset_unknowns = 0;
    int checks         = 0;

    string names [5:0] = '{"ena", "enb", "tst", "tstb", "inj", "injb"};

    mode_ctrl dut (
        .en   (en),
        .tm1  (tm1),
        .tm0  (tm0),
        .ena  (ena),
        .enb  (enb),
        .tst  (tst),
        .tstb (tstb),
        .inj  (inj),
        .injb (injb)
    );

    assign outputs = {ena, enb, tst, tstb, inj, injb};

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    // Outputs in the order ena, enb, tst, tstb, inj, injb.
    localparam logic [5:0] POWER_DOWN = 6'b01_01_01;
    localparam logic [5:0] NORMAL     = 6'b10_01_01;
    localparam logic [5:0] OFFSET     = 6'b10_10_01;
    localparam logic [5:0] INJECTION  = 6'b10_10_10;

    function automatic logic [5:0] reference(input logic enable, input logic [1:0] mode);
        if (enable !== 1'b1)
            return POWER_DOWN;
        case (mode)
            2'b01:   return OFFSET;
            2'b10:   return INJECTION;
            default: return NORMAL;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic apply(input logic [2:0] code);
        {en, tm1, tm0} = code;
        #5;
    endtask

    task automatic compare(input string label);
        expected = reference(en, {tm1, tm0});
        checks++;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            if (outputs[bit_index] !== expected[bit_index]) begin
                failures++;
                $display("FAIL %s EN=%b TM=%b%b %s=%b, expected %b", label, en, tm1, tm0,
                         names[bit_index], outputs[bit_index], expected[bit_index]);
            end
        end
    endtask

    // Every output edge after the reset test must land on a known level.
    logic watch = 0;
    always @(outputs)
        if (watch && $isunknown(outputs)) begin
            failures++;
            $display("FAIL unknown output %b at %0t ns", outputs, $time);
        end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    logic levels [4] = '{1'bx, 1'bz, 1'b0, 1'b1};

    initial begin

        // reset: EN low, TM unknown, floating or either level
        en = 1'b0;
        for (int level1 = 0; level1 < 4; level1++)
            for (int level0 = 0; level0 < 4; level0++) begin
                tm1 = levels[level1];
                tm0 = levels[level0];
                #5;
                for (int bit_index = 5; bit_index >= 0; bit_index--)
                    if ($isunknown(outputs[bit_index])) begin
                        reset_unknowns++;
                        $display("UNKNOWN reset TM=%b%b %s=%b", tm1, tm0,
                                 names[bit_index], outputs[bit_index]);
                    end
                compare("reset");
            end
        watch = 1;

        // the eight codes
        for (int code = 0; code < 8; code++) begin
            apply(code[2:0]);
            compare("code");
        end

        // every code to every code
        for (int from = 0; from < 8; from++)
            for (int to = 0; to < 8; to++) begin
                apply(from[2:0]);
                compare("from");
                apply(to[2:0]);
                compare("to");
            end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
