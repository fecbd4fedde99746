// Model testbench: tone input, jittered 20 MHz clock, the model and a plain impulse sampler.
`timescale 1ns / 1fs

module model_tb;
    localparam real TPER = 50e-9;
    localparam real T0 = 5e-9;            // first rising edge
    localparam real H_IN = 0.25e-9;       // input update step
    localparam int  RELEASE = 4;          // the integrators run from this rising edge on

    real fin, amp, fin2, amp2, sigma;
    int  settle, samples, seed;
    string jitter, out_name;

    logic clk = 0, clk_sample = 0, irst_n = 0;
    real  vin = 0.0, vout;
    int   out;

    emejit_model dut (.clk(clk), .clk_sample(clk_sample), .irst_n(irst_n), .vin(vin), .vout(vout));

    function automatic real tone(input real t);
        return amp * $sin(2.0 * 3.14159265358979 * fin * t)
             + amp2 * $sin(2.0 * 3.14159265358979 * fin2 * t);
    endfunction

    // one draw per edge, in edge order: rising k, then falling k
    function automatic real draw();
        return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    task automatic wait_until(input real t);
        #((t - $realtime * 1e-9) * 1e9);
    endtask

    initial begin
        if (!$value$plusargs("fin=%f", fin) || !$value$plusargs("amp=%f", amp) ||
            !$value$plusargs("settle=%d", settle) || !$value$plusargs("samples=%d", samples) ||
            !$value$plusargs("sigma=%f", sigma) || !$value$plusargs("seed=%d", seed) ||
            !$value$plusargs("jitter=%s", jitter) || !$value$plusargs("out=%s", out_name))
            $fatal(1, "model_tb: +fin +amp +settle +samples +sigma +seed +jitter +out are needed");
        if (!$value$plusargs("fin2=%f", fin2)) fin2 = 0.0;
        if (!$value$plusargs("amp2=%f", amp2)) amp2 = 0.0;
        if (jitter != "none" && jitter != "all" && jitter != "sample")
            $fatal(1, "model_tb: +jitter is none, all or sample");
        out = $fopen(out_name, "w");
        if (out == 0) $fatal(1, "model_tb: cannot write %s", out_name);
        $fdisplay(out, "# edge held_output plain_sampler");
    end

    // input, updated every H_IN
    initial begin
        #0.001;
        forever begin
            vin = tone($realtime * 1e-9);
            #(H_IN * 1e9);
        end
    end

    // one draw per edge, rising edge k then falling edge k, whatever the mode, so that a seed
    // gives the same draws in each
    localparam int MAX_EDGES = 8192;
    real rise[MAX_EDGES], fall[MAX_EDGES];
    int  edges;

    initial begin
        #0.001;
        edges = RELEASE + settle + samples + 1;
        if (edges > MAX_EDGES) $fatal(1, "model_tb: more than %0d edges", MAX_EDGES);
        for (int k = 0; k < edges; k++) begin
            rise[k] = draw();
            fall[k] = draw();
        end
    end

    // the phases' clock: jittered when every edge is
    initial begin
        #0.002;
        for (int k = 0; k < edges; k++) begin
            wait_until(T0 + k * TPER + ((jitter == "all") ? rise[k] : 0.0));
            clk = 1;
            if (k == RELEASE - 1) irst_n = 1;
            wait_until(T0 + (k + 0.5) * TPER + ((jitter == "all") ? fall[k] : 0.0));
            clk = 0;
        end
    end

    // the sampling clock, jittered in both modes; at each of its rising edges the held output of
    // the last period is read and the plain sampler takes the input
    initial begin
        real edge_time;
        #0.002;
        for (int k = 0; k < edges; k++) begin
            edge_time = T0 + k * TPER + ((jitter != "none") ? rise[k] : 0.0);
            wait_until(edge_time);
            clk_sample = 1;
            if (k - 1 >= RELEASE + settle)
                $fdisplay(out, "%0d %.12e %.12e", k - 1, vout, tone(edge_time));
            wait_until(T0 + (k + 0.5) * TPER + ((jitter == "all") ? fall[k] : 0.0));
            clk_sample = 0;
        end
        $fclose(out);
        $finish;
    end
endmodule
