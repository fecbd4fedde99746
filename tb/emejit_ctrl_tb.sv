// Self-checking testbench of emejit_ctrl around the real-number model: every output against
// values the bench computes, and the model's held output settled whenever valid is high.
`timescale 1ns / 1ps

module emejit_ctrl_tb;

    localparam realtime PERIOD = 50ns;
    localparam realtime READ_BEFORE = 1ns;
    localparam realtime CLOCK_TO_Q = 1ns;
    localparam int SYNC_EDGES = 2;
    localparam int SETTLE_CYCLES = 32;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bank, irst_n, valid, held_bank;

    emejit_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .bank     (bank),
        .irst_n   (irst_n),
        .valid    (valid),
        .held_bank(held_bank)
    );

    // The sampler's model, run by the logic's irst_n, on a DC input: at DC the int1 dumps must
    // carry the input's charge, so the held output settles to vin T / (R1 Co).
    localparam real VIN = 0.1;
    localparam real SETTLED_TOLERANCE = 0.01;
    real vin = VIN, vout, r1, co;

    emejit_model sampler (
        .clk       (clk),
        .clk_sample(clk),
        .irst_n    (irst_n),
        .vin       (vin),
        .vout      (vout)
    );

    initial begin
        if (!$value$plusargs("r1=%f", r1) || !$value$plusargs("co=%f", co))
            $fatal(1, "emejit_ctrl_tb: the model's +r1 and +co are needed");
    end

    // The times of the last rising edge and the last fall of rst_n are taken before the
    // signal moves, so that the output monitor below never sees a stale one.
    realtime last_edge = -1s, last_reset = -1s;

    always #(PERIOD / 2) begin
        if (!clk) last_edge = $realtime;
        clk = ~clk;
    end

    // Expected outputs
    // edges counts the rising edges seen with rst_n high since rst_n last fell; the release
    // edge is edge SYNC_EDGES, and run is the number of edges since it.
    int edges = 0;
    int run;
    logic expect_irst_n, expect_bank, expect_valid, expect_held_bank;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) edges <= 0;
        else if (edges < 1000) edges <= edges + 1;
    end

    always_comb begin
        run              = edges - SYNC_EDGES;
        expect_irst_n    = run >= 0;
        expect_bank      = run >= 1 && run % 2 == 1;
        expect_valid     = run >= SETTLE_CYCLES;
        expect_held_bank = expect_valid && expect_bank;
    end

    // Checks
    int checks = 0;
    int failures = 0;

    task automatic check(input string what, input logic got, input logic expected);
        checks++;
        if (got !== expected) begin
            failures++;
            if (failures <= 20)
                $display("%t: %s is %b, expected %b (edge %0d after rst_n rose)",
                         $realtime, what, got, expected, edges);
        end
    endtask

    task automatic check_outputs(input string when);
        check({"irst_n ", when}, irst_n, expect_irst_n);
        check({"bank ", when}, bank, expect_bank);
        check({"valid ", when}, valid, expect_valid);
        check({"held_bank ", when}, held_bank, expect_held_bank);
    endtask

    task automatic check_held;
        real expected, error;
        expected = VIN * (PERIOD / 1s) / (r1 * co);
        error = (vout - expected) / expected;
        checks++;
        if (error > SETTLED_TOLERANCE || error < -SETTLED_TOLERANCE) begin
            failures++;
            if (failures <= 20)
                $display("%t: valid is high but the held output is %.4f V, expected %.4f V",
                         $realtime, vout, expected);
        end
    endtask

    // Every output is checked a clock-to-Q after each rising edge and in the read window
    // just before the next one, and the held output whenever valid marks it.
    always @(posedge clk) begin
        #(CLOCK_TO_Q) check_outputs("after the edge");
        #(PERIOD - CLOCK_TO_Q - READ_BEFORE) check_outputs("in the read window");
        if (valid === 1'b1) check_held();
    end

    // No output may move inside a period: only just after a rising edge, or when rst_n falls.
    always @(bank, irst_n, valid, held_bank) begin
        if ($realtime > 0 && $realtime - last_edge > CLOCK_TO_Q && $realtime - last_reset > CLOCK_TO_Q) begin
            failures++;
            $display("%t: an output moved %0.3f ns after the last rising edge", $realtime,
                     ($realtime - last_edge) / 1ns);
        end
    end

    // Stimulus
    // rst_n falls at an offset after a rising edge, stays low for a time, then rises; every
    // output must be cleared a clock-to-Q after rst_n falls, with no clock edge in between.
    task automatic reset_pulse(input realtime offset, input realtime low_for);
        @(posedge clk);
        #(offset);
        last_reset = $realtime;
        rst_n = 1'b0;
        #(CLOCK_TO_Q);
        check("irst_n as rst_n falls", irst_n, 1'b0);
        check("bank as rst_n falls", bank, 1'b0);
        check("valid as rst_n falls", valid, 1'b0);
        check("held_bank as rst_n falls", held_bank, 1'b0);
        #(low_for - CLOCK_TO_Q) rst_n = 1'b1;
    endtask

    task automatic wait_edges(input int n);
        repeat (n) @(posedge clk);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 10);

        // power-up: rst_n released halfway between two rising edges, as in the bench fixture
        #(3 * PERIOD) rst_n = 1'b1;
        wait_edges(SETTLE_CYCLES + 8);

        // a second reset in mid-run, while valid is high
        reset_pulse(13ns, 1.2 * PERIOD);
        wait_edges(SETTLE_CYCLES + 8);

        // a reset that spans no rising edge, during settling
        wait_edges(3);
        reset_pulse(30ns, 10ns);
        wait_edges(12);

        // released just after and just before a rising edge, held low for several periods
        reset_pulse(5ns, 5 * PERIOD - 3ns);
        wait_edges(SETTLE_CYCLES + 4);
        reset_pulse(5ns, 3 * PERIOD + 43ns);
        wait_edges(SETTLE_CYCLES + 4);

        // a reset held over one rising edge only
        reset_pulse(40ns, 20ns);
        wait_edges(SETTLE_CYCLES + 4);

        #(PERIOD / 4);
        $display("ctrl bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
