// emejit_ctrl: bank select and integrator reset for the emejit sampler.
//
// bank    1 in the clock periods in which bank A samples, 0 when bank B samples;
//         it toggles on every rising clock edge once the integrators run, and is
//         held at 0 while irst_n is low.
// irst_n  integrator reset, active low: asserted asynchronously with rst_n and
//         released synchronously, two rising edges after rst_n rises (two-flop
//         reset synchroniser).
// The output-valid strobe for the next stage is added in a later step.
module emejit_ctrl (
    input  logic clk,
    input  logic rst_n,
    output logic bank,
    output logic irst_n
);

    // Two-flop reset synchroniser: set-free, cleared asynchronously by rst_n.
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

endmodule
