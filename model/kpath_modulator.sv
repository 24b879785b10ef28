// =============================================================================
// kpath_modulator.sv : real-number model of the eight-path modulator
// =============================================================================

`timescale 1ps / 1fs

module kpath_modulator (
    input  logic       clk,   // 640 MHz bench clock
    input  logic       en,    // sequencer enable
    input  logic [7:0] q,     // sequencer counter bits
    input  real        vin,   // differential input, units of full scale
    output logic [7:0] y,     // path decisions
    output logic [7:0] ck,    // comparator clocks
    output logic [7:0] w      // feedback windows
);

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    // Defaults give the ideal loop of k0 = 0.360, k1 = 0.775, k2 = 0.2165.
    // Every value can be replaced by a plusarg of the same name (+tz=8.5e-9).
    // The window and decision times have no default: a run stops when one
    // is missing, unless +ideal_timing asks for the ideal loop's.
    real g1_forward  = 6.4e7;        // V/s per unit input
    real g1_feedback = 6.4e7;        // V/s per unit feedback
    real gain1       = 0.0;          // OTA1 DC gain, V/V, 0 for infinite
    real leak_ratio1 = 2.0;          // Rin / Rd1
    real fc1         = 0.0;          // OTA1 loop crossover, Hz, 0 for infinite
    real g2_forward  = 6.928e7;      // 1/(R2 C2)
    real g2_feedback = 7.601228e6;   // V/s per unit feedback
    real gain2       = 0.0;
    real leak_ratio2 = 0.219435;     // R2 / Rd2
    real fc2         = 0.0;
    real tz          = 9.472154e-9;  // Rz C2
    real tlead       = 0.0;          // Rz Cz
    real tau         = 0.0;          // regeneration time constant, s
    real jitter      = 0.0;          // rms on every window boundary, s
    real noise_psd   = 0.0;          // input-referred, V^2/Hz differential, mean over NOISE_LOW to NOISE_HIGH
    real noise_flicker = 0.0;        // share of noise_psd in K/f, 0 for white noise
    real full_scale  = 1.0;          // V differential
    int  seed        = 1;
    real offset     [8];             // comparator offsets, V
    real decide_up  [8];             // clock edge to TG gates at 1 mV, s
    real decide_dn  [8];
    real open_up    [8];             // clock edge to window-driven TG edges, s
    real close_up   [8];
    real open_dn    [8];
    real close_dn   [8];
    real weight1    [8];             // feedback of each path against nominal
    real weight2    [8];

    localparam real NEVER      = 1.0e30;
    localparam real SLOT       = 3.125e-9;
    localparam real STEP       = SLOT / 16.0;
    localparam real HALF_SLOT  = SLOT / 2.0;
    localparam real EDGE       = SLOT / 4.0;
    localparam real TWO_PI     = 6.283185307179586;

    // band of the .noise sweep, and the flicker sections of ratio 10^0.5 from
    // a quarter of the 2^18-bit record's bin
    localparam real NOISE_LOW        = 9952.679263837;
    localparam real NOISE_HIGH       = 2.5e6;
    localparam int  NOISE_SECTIONS   = 10;
    localparam real NOISE_POLE_LOW   = 316.2277660168;
    localparam real NOISE_POLE_RATIO = 3.162277660168;

    // -------------------------------------------------------------------------
    // Random numbers
    // -------------------------------------------------------------------------

    // xorshift64* with Box-Muller, the same sequence in every simulator
    longint unsigned random_state;

    function automatic real uniform();
        random_state = random_state ^ (random_state >> 12);
        random_state = random_state ^ (random_state << 25);
        random_state = random_state ^ (random_state >> 27);
        return (real'((random_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(TWO_PI * uniform());
    endfunction

    // -------------------------------------------------------------------------
    // Set-up
    // -------------------------------------------------------------------------

    function automatic real plusarg(input string name, input real fallback);
        real given;
        if ($value$plusargs({name, "=%f"}, given)) return given;
        return fallback;
    endfunction

    // ideal timing, or the measured value, or a stop
    int missing_timing = 0;

    function automatic real timing(input string name, input real ideal);
        real given;
        if ($value$plusargs({name, "=%f"}, given)) return given;
        if ($test$plusargs("ideal_timing")) return ideal;
        $display("no %s given, and no +ideal_timing", name);
        missing_timing++;
        return ideal;
    endfunction

    initial begin
        g1_forward = plusarg("g1_forward", g1_forward);
        g1_feedback = plusarg("g1_feedback", g1_feedback);
        gain1 = plusarg("gain1", gain1);
        leak_ratio1 = plusarg("leak_ratio1", leak_ratio1);
        fc1 = plusarg("fc1", fc1);
        g2_forward = plusarg("g2_forward", g2_forward);
        g2_feedback = plusarg("g2_feedback", g2_feedback);
        gain2 = plusarg("gain2", gain2);
        leak_ratio2 = plusarg("leak_ratio2", leak_ratio2);
        fc2 = plusarg("fc2", fc2);
        tz = plusarg("tz", tz);
        tlead = plusarg("tlead", tlead);
        tau = plusarg("tau", tau);
        jitter = plusarg("jitter", jitter);
        noise_psd = plusarg("noise_psd", noise_psd);
        noise_flicker = plusarg("noise_flicker", noise_flicker);
        full_scale = plusarg("full_scale", full_scale);
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        for (int n = 0; n < 8; n++) begin
            offset[n] = plusarg($sformatf("offset%0d", n), 0.0);
            decide_up[n] = timing($sformatf("decide_up%0d", n), 0.0);
            decide_dn[n] = timing($sformatf("decide_dn%0d", n), 0.0);
            open_up[n] = timing($sformatf("open_up%0d", n), HALF_SLOT);
            close_up[n] = timing($sformatf("close_up%0d", n), HALF_SLOT + SLOT);
            open_dn[n] = timing($sformatf("open_dn%0d", n), HALF_SLOT);
            close_dn[n] = timing($sformatf("close_dn%0d", n), HALF_SLOT + SLOT);
            weight1[n] = plusarg($sformatf("weight1_%0d", n), 1.0);
            weight2[n] = plusarg($sformatf("weight2_%0d", n), 1.0);
        end
        if (missing_timing > 0) begin
            $display("%0d window and decision times missing", missing_timing);
            $fatal(1);
        end
        random_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
        repeat (4) void'(uniform());
        set_up_noise();
    end

    // -------------------------------------------------------------------------
    // Input noise
    // -------------------------------------------------------------------------

    // White noise plus K/f from first-order sections of equal variance K ln(r)
    // spaced by r. The lowest section takes the variance of the sections
    // below it and the white part the density of those above, so the sum
    // follows white + K/f over the band and keeps its mean at noise_psd.
    real noise_white;                          // V^2/Hz
    real section_rho  [NOISE_SECTIONS];
    real section_kick [NOISE_SECTIONS];        // V, rms of each update
    real section_state[NOISE_SECTIONS];
    real flicker_noise;                        // sum of the sections, V
    real flicker_due;                          // next section update, s

    task automatic set_up_noise();
        real k, ratio, pole, variance;
        if (noise_flicker < 0.0 || noise_flicker > 1.0) begin
            $display("noise_flicker = %g lies outside 0 to 1", noise_flicker);
            $fatal(1);
        end
        ratio = NOISE_POLE_RATIO;
        k = noise_psd * noise_flicker * (NOISE_HIGH - NOISE_LOW) / $ln(NOISE_HIGH / NOISE_LOW);
        pole = NOISE_POLE_LOW;
        flicker_noise = 0.0;
        for (int n = 0; n < NOISE_SECTIONS; n++) begin
            variance = k * $ln(ratio) * (n == 0 ? ratio / (ratio - 1.0) : 1.0);
            section_rho[n] = $exp(-TWO_PI * pole * SLOT);
            section_kick[n] = $sqrt(variance * (1.0 - section_rho[n] * section_rho[n]));
            section_state[n] = k > 0.0 ? $sqrt(variance) * gaussian() : 0.0;
            flicker_noise += section_state[n];
            if (n < NOISE_SECTIONS - 1) pole *= ratio;
        end
        noise_white = noise_psd * (1.0 - noise_flicker)
                    + 2.0 * $ln(ratio) / 3.141592653589793 * k / (pole * (ratio - 1.0));
        flicker_due = 0.0;
    endtask

    // One draw of the input noise for a step from t to t + dt. The sections
    // move once a slot and hold in between.
    function automatic real input_noise(input real t, input real dt);
        if (noise_psd <= 0.0) return 0.0;
        if (noise_flicker > 0.0 && t >= flicker_due - 0.5 * STEP) begin
            flicker_noise = 0.0;
            for (int n = 0; n < NOISE_SECTIONS; n++) begin
                section_state[n] = section_rho[n] * section_state[n] + section_kick[n] * gaussian();
                flicker_noise += section_state[n];
            end
            flicker_due = t + SLOT;
        end
        return flicker_noise + gaussian() * $sqrt(noise_white / (2.0 * dt));
    endfunction

    // -------------------------------------------------------------------------
    // Phase generator
    // -------------------------------------------------------------------------

    // theta_j follows q_j and theta_(j+8) follows not q_j on the rising edge
    logic [15:0] theta;

    always_ff @(posedge clk) begin
        theta <= en ? {~q, q} : 16'd0;
    end

    always_comb begin
        for (int n = 0; n < 8; n++) begin
            ck[n] = theta[2 * n] & theta[(2 * n + 13) % 16];
            w[n]  = theta[2 * n + 1] & theta[(2 * n + 11) % 16];
        end
    end

    // -------------------------------------------------------------------------
    // Loop state
    // -------------------------------------------------------------------------

    real state1, output1;            // C1 voltage, OTA1 output
    real state2, step_z, output2;    // C2 voltage, Rz step, OTA2 output
    real held1, held2;               // DAC nodes while no path conducts
    real time_done;                  // end of the integrated time, s

    real decision  [8];              // +1, -1, or 0 for none
    real decided_at[8];
    real gate_on   [8];              // TG gates driven by the decision
    real window_on [8];              // TG gates driven by the window
    real window_off[8];
    real conduct_on[8];              // later of gate_on and window_on
    logic [7:0] sample_due;
    logic [7:0] ck_last;

    // Feedback of the shared DAC nodes at time t. Paths of one sign that
    // conduct together give their mean weight.
    task automatic dac_levels(input real t, output real level1, output real level2);
        int plus, minus;
        real sum1, sum2;
        plus = 0;
        minus = 0;
        sum1 = 0.0;
        sum2 = 0.0;
        for (int n = 0; n < 8; n++)
            if (decision[n] != 0.0 && t >= conduct_on[n] && t < window_off[n]) begin
                if (decision[n] > 0.0) plus++;
                else minus++;
                sum1 += weight1[n];
                sum2 += weight2[n];
            end
        if (plus > 0 && minus > 0) begin         // unequal decisions short the nodes to VCM
            level1 = 0.0;
            level2 = 0.0;
        end else if (plus > 0) begin
            level1 = sum1 / plus;
            level2 = sum2 / plus;
        end else if (minus > 0) begin
            level1 = -sum1 / minus;
            level2 = -sum2 / minus;
        end else begin
            level1 = held1;
            level2 = held2;
        end
    endtask

    // exp(-x) and (1 - exp(-x)) / x
    function automatic real decay(input real x);
        return x > 700.0 ? 0.0 : $exp(-x);
    endfunction

    function automatic real mean_factor(input real x);
        if (x < 1.0e-6) return 1.0 - 0.5 * x;
        return (1.0 - decay(x)) / x;
    endfunction

    // One stretch of constant feedback and input. Each OTA lag takes its
    // input at mid-stretch.
    task automatic advance(input real dt, input real feedback1, input real feedback2,
                           input real input_fs);
        real leak1, leak2, start1, mid1, current2, target_z, before2, after2, mid2;
        leak1 = gain1 > 0.0 ? g1_forward * (1.0 + leak_ratio1) / gain1 : 0.0;
        leak2 = gain2 > 0.0 ? g2_forward * (1.0 + leak_ratio2) / gain2 : 0.0;

        // first integrator
        start1 = output1;
        state1 = state1 * decay(leak1 * dt)
               + (g1_forward * input_fs - g1_feedback * feedback1) * dt * mean_factor(leak1 * dt);
        if (fc1 > 0.0) output1 = state1 + (output1 - state1) * decay(TWO_PI * fc1 * dt);
        else output1 = state1;
        mid1 = 0.5 * (start1 + output1);

        // second integrator, Rz in series with C2
        current2 = g2_forward * mid1 - g2_feedback * feedback2;
        before2 = state2 + step_z;
        state2 = state2 * decay(leak2 * dt) + current2 * dt * mean_factor(leak2 * dt);
        target_z = tz * current2;
        if (tlead > 0.0) step_z = target_z + (step_z - target_z) * decay(dt / tlead);
        else step_z = target_z;
        after2 = state2 + step_z;
        mid2 = 0.5 * (before2 + after2);
        if (fc2 > 0.0) output2 = mid2 + (output2 - mid2) * decay(TWO_PI * fc2 * dt);
        else output2 = after2;
    endtask

    // Integrate to t_end in steps of Ts/16, each cut at every TG boundary
    // inside it, so that the charge of every step is exact.
    task automatic integrate(input real t_end);
        real t, t_next, cut, level1, level2, noise;
        while (time_done < t_end - 1.0e-18) begin
            t = time_done;
            t_next = t + STEP < t_end ? t + STEP : t_end;
            noise = input_noise(t, t_next - t);
            while (t < t_next) begin
                cut = t_next;
                for (int n = 0; n < 8; n++) begin
                    if (conduct_on[n] > t && conduct_on[n] < cut) cut = conduct_on[n];
                    if (window_off[n] > t && window_off[n] < cut) cut = window_off[n];
                end
                dac_levels(0.5 * (t + cut), level1, level2);
                advance(cut - t, level1, level2, vin + noise / full_scale);
                held1 = level1;
                held2 = level2;
                t = cut;
            end
            time_done = t_next;
        end
    endtask

    // clock edge to TG gates, from the regeneration law
    function automatic real decision_delay(input real v, input real at_1mv);
        real magnitude;
        magnitude = v < 0.0 ? -v : v;
        if (magnitude > 0.1) magnitude = 0.1;    // the log law holds only near balance
        if (magnitude == 0.0) return NEVER;
        return at_1mv + tau * $ln(1.0e-3 / magnitude);
    endfunction

    function automatic real later(input real a, input real b);
        return a > b ? a : b;
    endfunction

    // -------------------------------------------------------------------------
    // Loop
    // -------------------------------------------------------------------------

    // integrators held in reset
    task automatic clear_loop(input real now);
        state1 = 0.0;
        output1 = 0.0;
        state2 = 0.0;
        step_z = 0.0;
        output2 = 0.0;
        held1 = 0.0;
        held2 = 0.0;
        time_done = now;
    endtask

    initial begin
        clear_loop(0.0);
        sample_due = 8'd0;
        ck_last = 8'd0;
        y = 8'd0;
        for (int n = 0; n < 8; n++) begin
            decision[n] = 0.0;
            decided_at[n] = NEVER;
            gate_on[n] = NEVER;
            window_on[n] = NEVER;
            window_off[n] = NEVER;
            conduct_on[n] = NEVER;
        end
    end

    // Every clock edge integrates up to itself, then samples and registers
    // what the phase generator changed at the edge before, so comparators
    // sample one clock period after their clock rises. Each sample sets its
    // path's TG edges from the measured times after the clock edge, which all
    // lie ahead of the integrated time.
    always @(clk) begin : loop
        real now, v, delay;
        // $realtime comes in whole picoseconds from this simulator, so the edge, a
        // multiple of Ts/4, is snapped back to its exact time.
        now = EDGE * $rtoi($realtime * 1.0e-12 / EDGE + 0.5);

        if (en) begin
            integrate(now);
        end else begin
            clear_loop(now);
        end

        // comparators
        for (int n = 0; n < 8; n++)
            if (sample_due[n]) begin
                v = output2 - offset[n];
                delay = decision_delay(v, v > 0.0 ? decide_up[n] : decide_dn[n]);
                // undecided when its clock falls 2.5 slots after the edge
                if (delay > 2.5 * SLOT) begin
                    decision[n] = 0.0;
                    decided_at[n] = NEVER;
                    gate_on[n] = NEVER;
                end else begin
                    decision[n] = v > 0.0 ? 1.0 : -1.0;
                    decided_at[n] = now + delay;
                    gate_on[n] = now + delay;
                end
                window_on[n] = now + (v > 0.0 ? open_up[n] : open_dn[n]) + jitter * gaussian();
                window_off[n] = now + (v > 0.0 ? close_up[n] : close_dn[n]) + jitter * gaussian();
                conduct_on[n] = later(gate_on[n], window_on[n]);
                sample_due[n] = 1'b0;
            end

        // clock edges of the previous clock edge
        for (int n = 0; n < 8; n++)
            if (ck[n] === 1'b1 && ck_last[n] !== 1'b1) sample_due[n] = 1'b1;
        ck_last = ck;

        // latched outputs
        for (int n = 0; n < 8; n++)
            if (decided_at[n] <= now) begin
                y[n] <= decision[n] > 0.0;
                decided_at[n] = NEVER;
            end
    end

endmodule
