// ==============================================================================
// seslog_ctrl_tb.sv  Self-checking testbench for seslog_ctrl
// ==============================================================================
`timescale 1ns / 1ps

module seslog_ctrl_tb;

    localparam int SETTLE_NS = 5;

    logic EN;
    logic ASEL1;
    logic ASEL0;
    logic ON;
    logic ONB;
    logic U1;
    logic U2;

    int failures        = 0;
    int checks          = 0;
    int unknown_outputs = 0;

    seslog_ctrl dut (
        .EN    (EN),
        .ASEL1 (ASEL1),
        .ASEL0 (ASEL0),
        .ON    (ON),
        .ONB   (ONB),
        .U1    (U1),
        .U2    (U2)
    );

    // ========================================================================
    // Reference model
    // ========================================================================

    // {EN, ASEL1, ASEL0} to {ON, ONB, U1, U2}
    function automatic logic [3:0] reference(input logic [2:0] inputs);
        case (inputs)
            3'b000:  return 4'b0100;
            3'b001:  return 4'b0100;
            3'b010:  return 4'b0100;
            3'b011:  return 4'b0100;
            3'b100:  return 4'b1000;
            3'b101:  return 4'b1010;
            3'b110:  return 4'b1011;
            3'b111:  return 4'b1011;
            default: return 4'bxxxx;
        endcase
    endfunction

    // ========================================================================
    // Stimulus and checks
    // ========================================================================

    task automatic apply(input logic [2:0] inputs);
        {EN, ASEL1, ASEL0} = inputs;
        #SETTLE_NS;
    endtask

    task automatic check_output(input string name, input logic actual,
                                input logic expected, input logic [2:0] inputs);
        checks++;
        if (actual !== expected) begin
            failures++;
            $display("MISMATCH %s: EN ASEL1 ASEL0 = %b, got %b, expected %b",
                     name, inputs, actual, expected);
        end
    endtask

    task automatic check_all(input logic [2:0] inputs);
        logic [3:0] expected;
        expected = reference(inputs);
        check_output("ON",  ON,  expected[3], inputs);
        check_output("ONB", ONB, expected[2], inputs);
        check_output("U1",  U1,  expected[1], inputs);
        check_output("U2",  U2,  expected[0], inputs);
    endtask

    task automatic step(input logic [2:0] inputs);
        apply(inputs);
        check_all(inputs);
    endtask

    function automatic int count_unknown();
        return int'($isunknown(ON)) + int'($isunknown(ONB))
             + int'($isunknown(U1)) + int'($isunknown(U2));
    endfunction

    initial begin
        logic [2:0] state;

        // Reset state
        apply(3'b000);
        unknown_outputs += count_unknown();
        check_all(3'b000);

        // Every input combination
        for (int code = 0; code < 8; code++)
            step(3'(code));

        // Gray walk
        // Gray order changes one input per step and ends back at 000.
        for (int count = 0; count <= 8; count++) begin
            state = 3'(count % 8);
            step(state ^ (state >> 1));
        end

        // Toggle each input from every state
        for (int code = 0; code < 8; code++) begin
            for (int bit_index = 0; bit_index < 3; bit_index++) begin
                state = 3'(code);
                step(state);
                state[bit_index] = ~state[bit_index];
                step(state);
            end
        end

        // Disabled with unknown select
        // The select is driven to x after a known state so that a held
        // value cannot mask an x leaking to the outputs.
        step(3'b111);
        {EN, ASEL1, ASEL0} = {1'b0, 1'bx, 1'bx};
        #SETTLE_NS;
        unknown_outputs += count_unknown();
        check_output("ON",  ON,  1'b0, {EN, ASEL1, ASEL0});
        check_output("ONB", ONB, 1'b1, {EN, ASEL1, ASEL0});
        check_output("U1",  U1,  1'b0, {EN, ASEL1, ASEL0});
        check_output("U2",  U2,  1'b0, {EN, ASEL1, ASEL0});

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
