// =============================================================================
// kpath_sequencer.sv : self-correcting Johnson counter for the phases
// =============================================================================

// One input and one output vector, because ngspice vlnggen reorders
// separate ports. in = {rst_n, clk}, out = {en, q[7:0]}.
module kpath_sequencer (
    input  logic [1:0] in,
    output logic [8:0] out
);

    logic       clk;
    logic       rst_n;
    logic [7:0] q;
    logic [3:0] settle;
    logic       en;
    logic [7:0] thermometer;
    logic       legal;

    assign clk   = in[0];
    assign rst_n = in[1];

    // Legal states
    // The sixteen Johnson states are 0..01..1 and 1..10..0. Folding the
    // second kind onto the first leaves a thermometer code 2^k - 1.
    assign thermometer = q[0] ? q : ~q;
    assign legal       = (thermometer & (thermometer + 8'd1)) == 8'd0;

    // Counter and enable
    // Every output is launched on the falling edge, so the retiming
    // flip-flops, which capture on the rising edge, see half a period of
    // setup and of hold.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q      <= 8'd0;
            settle <= 4'd0;
            en     <= 1'b0;
        end else begin
            q <= legal ? {q[6:0], ~q[7]} : 8'd0;
            if (!en) begin
                settle <= settle + 4'd1;
                en     <= settle == 4'd15;
            end
        end
    end

    assign out = {en, q};

endmodule
