// Reset test of emejit_ctrl: outputs left unknown while rst_n is low and after its release.
`timescale 1ns / 1ps

module emejit_ctrl_reset_tb;

    localparam realtime PERIOD = 50ns;

    logic clk = 1'b0;
    logic rst_n;
    logic bank, irst_n, valid, held_bank;

    emejit_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .bank     (bank),
        .irst_n   (irst_n),
        .valid    (valid),
        .held_bank(held_bank)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic int unknown(input logic [3:0] outputs);
        int n = 0;
        foreach (outputs[i]) if ($isunknown(outputs[i])) n++;
        return n;
    endfunction

    int during_reset, after_reset;

    // The flops start unknown, and rst_n stays unknown for the first three edges.
    initial begin
        rst_n = 1'bx;
        #(3.3 * PERIOD);
        rst_n = 1'b0;
        #(2 * PERIOD);
        during_reset = unknown({bank, irst_n, valid, held_bank});

        rst_n = 1'b1;
        #(40 * PERIOD);
        after_reset = unknown({bank, irst_n, valid, held_bank});

        $display("outputs unknown while rst_n is low: %0d, after the reset sequence: %0d",
                 during_reset, after_reset);
        $display("unknown_outputs = %0d", during_reset + after_reset);
        $finish;
    end

endmodule
