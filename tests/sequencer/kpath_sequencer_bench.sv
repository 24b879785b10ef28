// =============================================================================
// kpath_sequencer_bench.sv : self-checking bench of the sequencer
// =============================================================================

`timescale 1ps/1fs

module kpath_sequencer_bench;

    localparam real HALF_PERIOD = 781.25;
    localparam int  STATES      = 16;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [8:0] out;
    logic [7:0] q;
    logic       en;

    int checks   = 0;
    int failures = 0;

    // Sequencer
    kpath_sequencer dut (
        .in  ({rst_n, clk}),
        .out (out)
    );

    assign q  = out[7:0];
    assign en = out[8];

    always #(HALF_PERIOD) clk = ~clk;

    // Model, for the clocks, windows and decisions that follow the counter
    real        vin = 0.0;
    logic [7:0] y;
    logic [7:0] ck;
    logic [7:0] w;

    kpath_modulator model (
        .clk (clk),
        .en  (en),
        .q   (q),
        .vin (vin),
        .y   (y),
        .ck  (ck),
        .w   (w)
    );

    // ========================================================================
    // Reference
    // ========================================================================

    // Johnson state k after k falling edges from reset: q_j is high while
    // (k - j - 1) mod 16 is below 8.
    function automatic logic [7:0] johnson(input int k);
        logic [7:0] state;
        for (int j = 0; j < 8; j++)
            state[j] = ((k - j - 1) % STATES + STATES) % STATES < 8;
        return state;
    endfunction

    function automatic int state_index(input logic [7:0] state);
        for (int k = 0; k < STATES; k++)
            if (johnson(k) === state)
                return k;
        return -1;
    endfunction

    // ========================================================================
    // Checks
    // ========================================================================

    task automatic check(input logic passed, input string what);
        checks++;
        if (passed !== 1'b1) begin
            failures++;
            if (failures <= 30)
                $display("FAIL at %0.3f ns: %s (q = %b, en = %b)",
                         $realtime / 1000.0, what, q, en);
        end
    endtask

    // Outputs change on the falling edge and are read on the rising edge.
    task automatic expect_cycle(input int k, input logic enable, input string what);
        @(posedge clk);
        check(q === johnson(k),
              $sformatf("%s: q is %b, expected %b (state %0d)", what, q, johnson(k), k % STATES));
        check(en === enable,
              $sformatf("%s: en is %b, expected %b (state %0d)", what, en, enable, k % STATES));
    endtask

    // Legal run from a release of the reset. The enable stays low for one
    // full counter cycle and rises with the counter's return to state 0.
    task automatic expect_run(input int cycles, input string what);
        for (int k = 1; k <= cycles; k++)
            expect_cycle(k, k >= STATES, what);
    endtask

    task automatic expect_cleared(input string what);
        check(out === 9'd0, $sformatf("%s: outputs are %b, expected 0", what, out));
    endtask

    // reset asserted part-way into a clock period, released on the next edge
    task automatic reset_pulse(input real offset, input string what);
        #(offset);
        rst_n = 1'b0;
        #1;
        expect_cleared(what);
        @(posedge clk);
        rst_n = 1'b1;
    endtask

    // ========================================================================
    // Phase order
    // ========================================================================

    // Every q_j rises one cycle after q_(j-1) and stays high for 8 cycles.
    int         cycle_count = 0;
    int         rise_cycle[8];
    int         fall_cycle[8];
    logic [7:0] previous_q;
    logic       order_watch = 1'b0;

    always @(posedge clk) begin
        cycle_count++;
        if (order_watch) begin
            for (int j = 0; j < 8; j++) begin
                if (q[j] === 1'b1 && previous_q[j] === 1'b0) begin
                    rise_cycle[j] = cycle_count;
                    if (j > 0)
                        check(rise_cycle[j] - rise_cycle[j - 1] == 1,
                              $sformatf("q%0d rose %0d cycles after q%0d", j,
                                        rise_cycle[j] - rise_cycle[j - 1], j - 1));
                    else if (fall_cycle[7] > 0)
                        check(rise_cycle[0] - fall_cycle[7] == 1,
                              $sformatf("q0 rose %0d cycles after q7 fell",
                                        rise_cycle[0] - fall_cycle[7]));
                end
                if (q[j] === 1'b0 && previous_q[j] === 1'b1) begin
                    fall_cycle[j] = cycle_count;
                    check(fall_cycle[j] - rise_cycle[j] == 8,
                          $sformatf("q%0d high for %0d cycles", j, fall_cycle[j] - rise_cycle[j]));
                end
            end
        end
        previous_q = q;
    end

    task automatic watch_order(input logic on);
        order_watch = on;
        for (int j = 0; j < 8; j++) begin
            rise_cycle[j] = 0;
            fall_cycle[j] = 0;
        end
    endtask

    // ========================================================================
    // Clocks and windows
    // ========================================================================

    // The model retimes the counter on the rising edge, and its clocks and
    // windows are read on the falling edge, in units of h = Ts / 2. CK_n is
    // high for 5 h and W_n for 2 h, from h after CK_n. Successive paths start
    // 2 h apart, so exactly one window is open at a time. Pulses already under
    // way at the enable start part of the way through and are not timed.
    logic       phase_watch = 1'b0;
    logic       enabled_edge;
    int         enabled_cycles = 0;
    int         phase_cycle = 0;
    int         ck_rise[8];
    int         w_rise[8];
    int         last_ck = -1;
    int         last_w = -1;
    int         last_ck_cycle;
    int         last_w_cycle;
    logic [7:0] ck_before = '0;
    logic [7:0] w_before = '0;
    logic       recording = 1'b0;
    int         bits = 0;
    int         ones = 0;

    always @(posedge clk)
        enabled_edge = en;

    task automatic clear_phases();
        enabled_cycles = 0;
        last_ck = -1;
        last_w = -1;
        for (int n = 0; n < 8; n++) begin
            ck_rise[n] = -1;
            w_rise[n] = -1;
        end
    endtask

    always @(negedge clk) begin
        phase_cycle++;
        if (!phase_watch) begin
            clear_phases();
        end else if (enabled_edge !== 1'b1) begin
            check(ck === 8'd0 && w === 8'd0,
                  $sformatf("clocks %b and windows %b while the enable is low", ck, w));
            clear_phases();
        end else begin
            enabled_cycles++;
            check($countones(w) == 1 && !$isunknown(w),
                  $sformatf("windows %b, expected exactly one open", w));
            check(($countones(ck) == 2 || $countones(ck) == 3) && !$isunknown(ck),
                  $sformatf("clocks %b, expected two or three high", ck));
            for (int n = 0; n < 8; n++) begin
                if (ck[n] === 1'b1 && ck_before[n] !== 1'b1 && enabled_cycles > 1) begin
                    check(n == (last_ck < 0 ? 0 : (last_ck + 1) % 8),
                          $sformatf("CK%0d rose after CK%0d", n, last_ck));
                    if (last_ck >= 0)
                        check(phase_cycle - last_ck_cycle == 2,
                              $sformatf("CK%0d rose %0d h after CK%0d", n,
                                        phase_cycle - last_ck_cycle, last_ck));
                    ck_rise[n] = phase_cycle;
                    last_ck = n;
                    last_ck_cycle = phase_cycle;
                    if (recording) begin
                        bits++;
                        ones += y[n];
                    end
                end
                if (ck[n] !== 1'b1 && ck_before[n] === 1'b1 && ck_rise[n] >= 0)
                    check(phase_cycle - ck_rise[n] == 5,
                          $sformatf("CK%0d high for %0d h", n, phase_cycle - ck_rise[n]));
                if (w[n] === 1'b1 && w_before[n] !== 1'b1 && enabled_cycles > 1) begin
                    check(n == (last_w < 0 ? 0 : (last_w + 1) % 8),
                          $sformatf("W%0d opened after W%0d", n, last_w));
                    if (ck_rise[n] < 0)
                        check(1'b0, $sformatf("W%0d opened with no timed CK%0d ahead of it", n, n));
                    else
                        check(phase_cycle - ck_rise[n] == 1,
                              $sformatf("W%0d opened %0d h after CK%0d", n, phase_cycle - ck_rise[n], n));
                    w_rise[n] = phase_cycle;
                    last_w = n;
                    last_w_cycle = phase_cycle;
                end
                if (w[n] !== 1'b1 && w_before[n] === 1'b1 && w_rise[n] >= 0)
                    check(phase_cycle - w_rise[n] == 2,
                          $sformatf("W%0d open for %0d h", n, phase_cycle - w_rise[n]));
            end
        end
        ck_before = ck;
        w_before = w;
    end

    // ========================================================================
    // Decisions
    // ========================================================================

    // A rising CK_n reads the decision that path n latched eight slots
    // before, so the bits are counted in serial order. The density of a DC
    // input must have its sign and lie within 0.05 of it.
    task automatic expect_density(input real level);
        real density;

        @(posedge clk);
        #(HALF_PERIOD / 2);
        vin = level;
        recording = 1'b1;
        bits = 0;
        while (bits < 64)
            @(negedge clk);
        bits = 0;
        ones = 0;
        while (bits < 256)
            @(negedge clk);
        recording = 1'b0;

        density = 2.0 * ones / bits - 1.0;
        $display("density at %0.3f: %0.4f", level, density);
        check((density > 0.0) == (level > 0.0),
              $sformatf("density %0.4f against an input of %0.3f", density, level));
        check(density - level < 0.05 && level - density < 0.05,
              $sformatf("density %0.4f against an input of %0.3f", density, level));
    endtask

    // ========================================================================
    // Cases
    // ========================================================================

    // Reset from an unknown state, held for some cycles
    task automatic reset_from_unknown();
        rst_n = 1'bx;
        repeat (3) @(posedge clk);
        #(HALF_PERIOD / 3);
        rst_n = 1'b0;
        #1;
        expect_cleared("asynchronous reset from unknown");
        repeat (5) begin
            @(posedge clk);
            expect_cleared("reset held");
        end
        @(posedge clk);
        #10;
        rst_n = 1'b1;
    endtask

    // Reset asserted in every state of a running counter, at several points
    // of the cycle, and released at several points away from the falling edge.
    task automatic reset_mid_run(input int state, input real assert_offset, input real release_offset);
        expect_run(STATES + state, "before a reset");
        #(assert_offset);
        rst_n = 1'b0;
        #1;
        expect_cleared($sformatf("reset in state %0d", state));
        @(posedge clk);
        expect_cleared("reset held while running");
        @(posedge clk);
        #(release_offset);
        rst_n = 1'b1;
    endtask

    // A reset during the enable's settling time restarts the settling time.
    task automatic reset_while_settling(input int cycles);
        expect_run(cycles, "settling before a reset");
        #(HALF_PERIOD / 2);
        rst_n = 1'b0;
        #1;
        expect_cleared($sformatf("reset after %0d settling cycles", cycles));
        @(posedge clk);
        #5;
        rst_n = 1'b1;
        expect_run(2 * STATES + 2, "after a reset while settling");
    endtask

    // Illegal state, forced after a rising edge and released before the next
    // falling edge, so the counter itself must leave it. Icarus forces only
    // from a static variable.
    logic [7:0] forced_state;

    task automatic recover_from(input logic [7:0] state);
        int k;
        int cycles;

        forced_state = state;
        @(posedge clk);
        #100;
        force dut.q = forced_state;
        #100;
        check(q === state, $sformatf("forced state %b not seen", state));
        release dut.q;

        cycles = 0;
        k = -1;
        while (k < 0 && cycles < STATES) begin
            @(posedge clk);
            cycles++;
            check(en === 1'b1, $sformatf("en dropped on recovery from %b", state));
            k = state_index(q);
        end
        check(k >= 0, $sformatf("no legal state within %0d cycles of %b", STATES, state));
        if (k < 0)
            return;

        for (int step = 1; step <= STATES; step++) begin
            @(posedge clk);
            check(q === johnson(k + step),
                  $sformatf("after recovery from %b: q is %b, expected %b",
                            state, q, johnson(k + step)));
            check(en === 1'b1, $sformatf("en dropped after recovery from %b", state));
        end
    endtask

    // ========================================================================
    // Stimulus
    // ========================================================================

    int  illegal_states;
    real levels[6] = '{0.5, -0.5, 0.25, -0.25, 0.05, -0.05};

    initial begin
        // every phase and the enable from reset
        reset_from_unknown();
        phase_watch = 1'b1;
        watch_order(1'b1);
        expect_run(10 * STATES, "first run");
        watch_order(1'b0);

        // reset in every state and at several points of the cycle
        reset_pulse(HALF_PERIOD / 5, "reset after the first run");
        for (int state = 0; state < STATES; state++)
            reset_mid_run(state, HALF_PERIOD * (0.1 + 0.05 * state), HALF_PERIOD * 0.02 * state);
        expect_run(2 * STATES, "after the last reset while running");

        // reset while the enable is still low
        for (int cycles = 1; cycles < STATES; cycles += 3) begin
            #(HALF_PERIOD / 4);
            rst_n = 1'b0;
            @(posedge clk);
            #5;
            rst_n = 1'b1;
            reset_while_settling(cycles);
        end

        // every illegal state, where the model's clocks are not checked
        phase_watch = 1'b0;
        illegal_states = 0;
        for (int state = 0; state < 256; state++)
            if (state_index(8'(state)) < 0) begin
                illegal_states++;
                recover_from(8'(state));
            end
        check(illegal_states == 240, $sformatf("%0d illegal states, expected 240", illegal_states));

        // decisions of the model on DC inputs of either sign
        reset_pulse(HALF_PERIOD / 3, "reset before the model's run");
        phase_watch = 1'b1;
        expect_run(2 * STATES, "before the model's run");
        foreach (levels[index])
            expect_density(levels[index]);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Hang guard, by cycles
    initial begin
        repeat (40000) @(posedge clk);
        $display("error: the bench did not finish within 40000 cycles");
        $fatal(1);
    end

endmodule
