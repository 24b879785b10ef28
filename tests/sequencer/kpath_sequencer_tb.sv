// =============================================================================
// kpath_sequencer_tb.sv : reset and recovery test of the sequencer
// =============================================================================

`timescale 1ps/1fs

module kpath_sequencer_tb;

    localparam real HALF_PERIOD   = 781.25;
    localparam int  NORMAL_CYCLES = 160;
    localparam int  RECOVERY      = 16;
    localparam int  FOLLOW        = 8;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [8:0] out;

    logic [7:0] expected_q;
    logic       expected_en;
    int         edges_since_release;
    logic [8:0] unknown_mask = '0;
    int         cycles_checked = 0;
    int         failures = 0;
    int         illegal_count = 0;
    logic [7:0] forced_state;

    kpath_sequencer dut (
        .in  ({rst_n, clk}),
        .out (out)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // Reference model
    function automatic logic [7:0] successor(input logic [7:0] state);
        return {state[6:0], ~state[7]};
    endfunction

    function automatic logic is_legal(input logic [7:0] state);
        logic [7:0] thermometer;
        thermometer = state[0] ? state : ~state;
        return (thermometer & (thermometer + 8'd1)) == 8'd0;
    endfunction

    // Checks
    // Outputs change on the falling edge, so they are sampled on the rising
    // edge in the middle of the cycle.
    task automatic note_unknown();
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if (out[bit_index] !== 1'b0 && out[bit_index] !== 1'b1)
                unknown_mask[bit_index] = 1'b1;
    endtask

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0.3f ns: %s (out = %b)", $realtime / 1000.0, what, out);
    endtask

    task automatic check_cycle();
        @(posedge clk);
        note_unknown();
        cycles_checked++;
        if (out[7:0] !== expected_q)
            fail($sformatf("q is %b, expected %b", out[7:0], expected_q));
        if (out[8] !== expected_en)
            fail($sformatf("en is %b, expected %b", out[8], expected_en));
    endtask

    // Asynchronous reset at an offset into the cycle
    task automatic assert_reset(input realtime offset, input string what);
        #(offset);
        rst_n = 1'b0;
        #1;
        note_unknown();
        if (out !== 9'd0)
            fail(what);
    endtask

    // Legal sequence from the reset state
    task automatic run_from_release(input int cycles);
        expected_q          = 8'd0;
        expected_en         = 1'b0;
        edges_since_release = 0;
        fork
            repeat (cycles) advance_model();
            repeat (cycles) check_cycle();
        join
    endtask

    task automatic advance_model();
        @(negedge clk);
        expected_q = successor(expected_q);
        edges_since_release++;
        expected_en = edges_since_release >= 16;
    endtask

    // Stimulus
    initial begin
        rst_n = 1'bx;
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // Asynchronous reset from an unknown state
        assert_reset(HALF_PERIOD / 3, "outputs not cleared by reset");
        repeat (4) begin
            @(posedge clk);
            note_unknown();
            if (out !== 9'd0)
                fail("outputs not held by reset");
        end
        rst_n = 1'b1;

        // Legal sequence and enable timing
        run_from_release(NORMAL_CYCLES);

        // Recovery from every illegal state
        for (int state = 0; state < 256; state++) begin
            if (!is_legal(8'(state))) begin
                illegal_count++;
                run_illegal(8'(state));
            end
        end
        if (illegal_count != 240)
            fail($sformatf("%0d illegal states found, expected 240", illegal_count));

        // Reset while running
        assert_reset(HALF_PERIOD / 2, "outputs not cleared by a reset while running");
        @(posedge clk);
        rst_n = 1'b1;
        run_from_release(40);

        $display("unknown_outputs = %0d", $countones(unknown_mask));
        $display("cycles_checked = %0d", cycles_checked);
        $display("failures = %0d", failures);
        $finish;
    end

    // Illegal state case
    // The state is forced just after a rising edge and released before the
    // next falling edge, so the counter itself must correct it. A static copy
    // of the state is forced because Icarus cannot force from an automatic.
    task automatic run_illegal(input logic [7:0] state);
        int  cycles;
        logic recovered;

        forced_state = state;
        @(posedge clk);
        #100;
        force dut.q = forced_state;
        #100;
        if (out[7:0] !== state)
            fail($sformatf("forced state %b not seen", state));
        release dut.q;

        recovered = 1'b0;
        for (cycles = 1; cycles <= RECOVERY && !recovered; cycles++) begin
            @(posedge clk);
            note_unknown();
            cycles_checked++;
            if (out[8] !== 1'b1)
                fail("en dropped during recovery");
            recovered = is_legal(out[7:0]);
        end
        if (!recovered) begin
            fail($sformatf("no recovery from %b within %0d cycles", state, RECOVERY));
            return;
        end

        expected_q = out[7:0];
        repeat (FOLLOW) begin
            expected_q = successor(expected_q);
            @(posedge clk);
            note_unknown();
            cycles_checked++;
            if (out[7:0] !== expected_q)
                fail($sformatf("after recovery from %b: q is %b, expected %b",
                               state, out[7:0], expected_q));
        end
    endtask

endmodule
