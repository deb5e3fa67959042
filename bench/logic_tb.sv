// ------------------------------------------------------------------------
// logic_tb.sv   mode decoder testbench and reset test
// ------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;

    logic        en;
    logic        tm1, tm0;
    logic        bp;
    logic        fc3, fc2, fc1, fc0;
    logic        ena, enb, shunt, shuntb, sel, selb, inj, injb;
    logic        seg3, seg3b, seg2, seg2b, seg1, seg1b, seg0, seg0b;
    logic [15:0] outputs;
    logic [15:0] expected;

    int failures       = 0;
    int reset_unknowns = 0;
    int checks         = 0;

    string names [15:0] = '{"ena", "enb", "shunt", "shuntb", "sel", "selb", "inj", "injb",
                            "seg3", "seg3b", "seg2", "seg2b", "seg1", "seg1b", "seg0", "seg0b"};

    mode_ctrl dut (
        .en     (en),
        .tm1    (tm1),
        .tm0    (tm0),
        .bp     (bp),
        .fc3    (fc3),
        .fc2    (fc2),
        .fc1    (fc1),
        .fc0    (fc0),
        .ena    (ena),
        .enb    (enb),
        .shunt  (shunt),
        .shuntb (shuntb),
        .sel    (sel),
        .selb   (selb),
        .inj    (inj),
        .injb   (injb),
        .seg3   (seg3),
        .seg3b  (seg3b),
        .seg2   (seg2),
        .seg2b  (seg2b),
        .seg1   (seg1),
        .seg1b  (seg1b),
        .seg0   (seg0),
        .seg0b  (seg0b)
    );

    assign outputs = {ena, enb, shunt, shuntb, sel, selb, inj, injb,
                      seg3, seg3b, seg2, seg2b, seg1, seg1b, seg0, seg0b};

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    // Outputs in the order of names, each followed by its complement.
    localparam logic [15:0] POWER_DOWN = 16'b01_01_01_01_10_10_10_10;

    function automatic logic [1:0] pair(input logic level);
        return {level, ~level};
    endfunction

    function automatic logic [15:0] reference(input logic [7:0] code);
        logic       enable;
        logic [1:0] mode;
        logic       band_pass;
        logic [3:0] cutoff;
        logic       test, inject, select;

        {enable, mode, band_pass, cutoff} = code;
        if (enable !== 1'b1)
            return POWER_DOWN;

        // mode table
        case (mode)
            2'b01:   {test, inject} = 2'b10;
            2'b10:   {test, inject} = 2'b11;
            default: {test, inject} = 2'b00;
        endcase
        select = test || band_pass;

        // a segment is connected while its code bit is low
        return {pair(1'b1), pair(test), pair(select), pair(inject),
                pair(~cutoff[3]), pair(~cutoff[2]), pair(~cutoff[1]), pair(~cutoff[0])};
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic apply(input logic [7:0] code);
        {en, tm1, tm0, bp, fc3, fc2, fc1, fc0} = code;
        #5;
    endtask

    task automatic compare(input string label);
        expected = reference({en, tm1, tm0, bp, fc3, fc2, fc1, fc0});
        checks++;
        for (int bit_index = 15; bit_index >= 0; bit_index--) begin
            if (outputs[bit_index] !== expected[bit_index]) begin
                failures++;
                $display("FAIL %s EN=%b TM=%b%b BP=%b FC=%b%b%b%b %s=%b, expected %b", label,
                         en, tm1, tm0, bp, fc3, fc2, fc1, fc0,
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

        // reset: EN low, every other pin unknown, floating or at either level
        en = 1'b0;
        for (int pattern = 0; pattern < 4 ** 7; pattern++) begin
            {tm1, tm0, bp, fc3, fc2, fc1, fc0} = {levels[pattern[13:12]], levels[pattern[11:10]],
                                                  levels[pattern[9:8]],   levels[pattern[7:6]],
                                                  levels[pattern[5:4]],   levels[pattern[3:2]],
                                                  levels[pattern[1:0]]};
            #5;
            for (int bit_index = 15; bit_index >= 0; bit_index--)
                if ($isunknown(outputs[bit_index])) begin
                    reset_unknowns++;
                    $display("UNKNOWN reset TM=%b%b BP=%b FC=%b%b%b%b %s=%b", tm1, tm0, bp,
                             fc3, fc2, fc1, fc0, names[bit_index], outputs[bit_index]);
                end
            compare("reset");
        end
        watch = 1;

        // the 256 codes
        for (int code = 0; code < 256; code++) begin
            apply(code[7:0]);
            compare("code");
        end

        // every code to every code, which covers every mode change at every
        // cutoff code
        for (int from = 0; from < 256; from++)
            for (int to = 0; to < 256; to++) begin
                apply(from[7:0]);
                compare("from");
                apply(to[7:0]);
                compare("to");
            end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
