// emejit_ctrl: bank select, integrator reset and output-valid strobe for the emejit sampler.
//
// rst_n clears everything at once and is released through a two-flop synchroniser, whose
// output irst_n lets the integrators run. From the next rising edge on, bank toggles on every
// edge, and a counter waits 32 periods for the loop to settle before valid goes high and stays
// high until the next reset. held_bank tells the next stage which bank holds the output.
module emejit_ctrl (
    input  logic clk,
    input  logic rst_n,
    output logic bank,
    output logic irst_n,
    output logic valid,
    output logic held_bank
);

    localparam int SETTLE_CYCLES = 32;

    // Reset synchroniser
    logic rst_meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta <= 1'b0;
            irst_n   <= 1'b0;
        end else begin
            rst_meta <= 1'b1;
            irst_n   <= rst_meta;
        end
    end

    // Bank toggle: cleared by the integrator reset itself, so the first period after
    // release (bank = 1) is bank A's sample. irst_n rises a clock-to-Q after an edge,
    // so the flop leaves reset a whole period before the edge that first toggles it.
    // (A toggle enabled by irst_n maps to an XOR cell whose internal node stalled
    // ngspice's time step in two mismatch samples of the offset bench.)
    always_ff @(posedge clk or negedge irst_n) begin
        if (!irst_n) begin
            bank <= 1'b0;
        end else begin
            bank <= ~bank;
        end
    end

    // Settling count: edge n after the release edge leaves count = n, up to SETTLE_CYCLES - 1,
    // where it stops, so the counter's cells switch only during settling and not while the
    // benches record the held output.
    logic [$clog2(SETTLE_CYCLES)-1:0] count;
    logic                             settled;

    assign settled = (count == SETTLE_CYCLES - 1);

    always_ff @(posedge clk or negedge irst_n) begin
        if (!irst_n) begin
            count <= '0;
        end else if (!settled) begin
            count <= count + 1'b1;
        end
    end

    // Output strobe: edge SETTLE_CYCLES after the release edge raises valid, so the first
    // valid period holds the sample of that edge, the first that the benches record.
    always_ff @(posedge clk or negedge irst_n) begin
        if (!irst_n) begin
            valid     <= 1'b0;
            held_bank <= 1'b0;
        end else begin
            valid     <= settled;
            held_bank <= settled & ~bank;
        end
    end

endmodule
