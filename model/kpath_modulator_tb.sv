// =============================================================================
// kpath_modulator_tb.sv : sequencer and model run with a bitstream record
// =============================================================================

`timescale 1ps / 1fs

module kpath_modulator_tb;

    // -------------------------------------------------------------------------
    // Run settings
    // -------------------------------------------------------------------------

    real   amplitude = 0.0;    // sine peak, units of full scale
    real   frequency = 0.0;    // Hz
    real   level     = 0.0;    // DC input, units of full scale
    real   slope     = 0.0;    // ramp, full scale per second from the first kept bit
    int    count     = 4096;   // bits kept
    int    settle    = 512;    // bits dropped after the enable
    string path      = "bits.txt";

    // -------------------------------------------------------------------------
    // Clock, reset and input
    // -------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [8:0] sequencer_out;
    logic       en;
    logic [7:0] q, y, ck, w;
    real        vin = 0.0;
    real        start = 0.0;

    always #781.25 clk = ~clk;

    kpath_sequencer sequencer (.in({rst_n, clk}), .out(sequencer_out));
    assign en = sequencer_out[8];
    assign q  = sequencer_out[7:0];

    kpath_modulator dut (.clk(clk), .en(en), .q(q), .vin(vin), .y(y), .ck(ck), .w(w));

    // The input moves midway between clock edges, where the model never reads it.
    initial begin
        #390.625;
        forever begin
            vin = level + amplitude * $sin(6.283185307179586 * frequency * $realtime * 1.0e-12)
                + (start > 0.0 ? slope * ($realtime * 1.0e-12 - start) : 0.0);
            #781.25;
        end
    end

    // -------------------------------------------------------------------------
    // Bitstream
    // -------------------------------------------------------------------------

    int  file;
    int  seen = 0;
    int  kept = 0;
    real peak1 = 0.0;
    real peak2 = 0.0;

    initial begin
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("level=%f", level));
        void'($value$plusargs("slope=%f", slope));
        void'($value$plusargs("count=%d", count));
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("out=%s", path));
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("cannot write %s", path);
            $fatal(1);
        end
        repeat (8) @(posedge clk);
        rst_n = 1'b1;
    end

    // A rising comparator clock reads its own path's decision of eight slots
    // before, so the bits come out in serial order.
    logic [7:0] ck_before = 8'd0;

    always @(negedge clk) begin : record
        for (int n = 0; n < 8; n++)
            if (ck[n] === 1'b1 && ck_before[n] !== 1'b1) begin
                seen++;
                if (seen == settle) start = $realtime * 1.0e-12;
                if (seen > settle) begin
                    $fwrite(file, "%0d", y[n]);
                    kept++;
                    if (dut.output1 > peak1) peak1 = dut.output1;
                    if (-dut.output1 > peak1) peak1 = -dut.output1;
                    if (dut.output2 > peak2) peak2 = dut.output2;
                    if (-dut.output2 > peak2) peak2 = -dut.output2;
                end
            end
        ck_before = ck;
        if (kept >= count) begin
            $fwrite(file, "\n");
            $fclose(file);
            $display("bits = %0d", kept);
            $display("integrator1_peak_v = %.4f", peak1);
            $display("integrator2_peak_v = %.4f", peak2);
            $finish;
        end
    end

endmodule
