// emejit_model: real-number model of the emejit sampler, for jitter and linearity runs.
//
// Two active-RC integrators run in continuous time, v1' = (vin - v1/A1)/(R1 C1) and
// v2' = (v1 - v2/A2)/(R2 C2), less the charge that the dumps take from their summing nodes.
// Every switching event is scheduled from the clock edge it derives from in the circuit as
// built: the sample at Ds after a rising edge of clk_sample, the Cf dump and the output window
// after it, and the int1 dump of that sample in the d1 window after the next rising edge of clk.
// Each dump moves its charge with the closed-loop time constant of its OTA, and the int1 dump
// leaves the fraction that the dump bench measured on Co. Between events the integrators are
// stepped at most h apart, with vin held from its last update, and clip at the OTAs' range.
`timescale 1ns / 1fs

module emejit_model (
    input  logic clk,          // times the dumps and the output window
    input  logic clk_sample,   // times the sampling instant (tied to clk in the circuit)
    input  logic irst_n,       // integrators held at zero while low
    input  real  vin,          // differential input (V)
    output real  vout          // held differential output on the next stage's load (V)
);

    // loop, at the corner (SI units, read by load_parameters)
    real r1, c1, r2, c2, co, cf, cl;
    real gain1, gain2;                 // OTA open-loop DC gains
    real tau1, tau2;                   // closed-loop time constants of the int1 and int2 dumps
    real ds, d1_start, d1_width, d2_start;
    real pedestal_offset, pedestal_gain;
    real pedestal_cubic, pedestal_quintic; // held output's odd terms in v2 (V/V^3, V/V^5), switches bench
    real residue_small, residue_large; // fraction left on Co after d1, held 0.25 V and 0.5 V
    real vmax;                         // OTA output range, differential peak
    real h;                            // longest integration step

    // state
    real v1, v2, t_last;
    real q1_held, q1_left;             // int1 dump: charge to deliver, and still on Co
    real q2_held, q2_left;             // int2 dump
    real t1_open, t1_close, t2_open;
    bit  d1_on, d2_on;
    real q1_next;                      // Co's charge waiting for the next rising edge

    task automatic need(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "emejit_model: no +%s", name);
    endtask

    task automatic load_parameters;
        need("r1", r1); need("c1", c1); need("r2", r2); need("c2", c2);
        need("co", co); need("cf", cf); need("cl", cl);
        need("gain1", gain1); need("gain2", gain2);
        need("tau1", tau1); need("tau2", tau2);
        need("ds", ds); need("d1_start", d1_start); need("d1_width", d1_width);
        need("d2_start", d2_start);
        need("pedestal_offset", pedestal_offset); need("pedestal_gain", pedestal_gain);
        need("pedestal_cubic", pedestal_cubic); need("pedestal_quintic", pedestal_quintic);
        need("residue_small", residue_small); need("residue_large", residue_large);
        need("vmax", vmax);
        need("step", h);
    endtask

    // charge a dump has moved by time t: q (1 - exp(-(t - t0)/tau)), scaled to end at q (1 - r)
    function automatic real moved(input real q, input real t0, input real t, input real tau,
                                  input real width, input real left);
        real shape;
        if (t <= t0) return 0.0;
        shape = (1.0 - $exp(-(t - t0) / tau)) / (1.0 - $exp(-width / tau));
        return q * (1.0 - left) * shape;
    endfunction

    // fraction left on Co by the int1 dump, r0 + r2 v^2 through the dump bench's two points
    // (held 0.25 V and 0.5 V), so that the charge moved, q (1 - r), is odd in the held voltage
    function automatic real residue(input real held);
        real r2 = (residue_large - residue_small) / (0.5 * 0.5 - 0.25 * 0.25);
        return residue_small + r2 * (held * held - 0.25 * 0.25);
    endfunction

    function automatic real clip(input real v);
        return (v > vmax) ? vmax : ((v < -vmax) ? -vmax : v);
    endfunction

    // integrate from t_last to now
    task automatic advance;
        real t_now, t, dt, dq1, dq2, v1_new, q_before, q_after;
        t_now = $realtime * 1e-9;
        while (t_last < t_now) begin
            dt = (t_now - t_last < h) ? t_now - t_last : h;
            t = t_last + dt;
            dq1 = 0.0;
            dq2 = 0.0;
            if (d1_on) begin
                q_before = moved(q1_held, t1_open, t_last, tau1, d1_width, residue(q1_held / co));
                q_after = moved(q1_held, t1_open, (t < t1_close) ? t : t1_close, tau1, d1_width,
                               residue(q1_held / co));
                dq1 = q_after - q_before;
            end
            if (d2_on) begin
                q_before = moved(q2_held, t2_open, t_last, tau2, 1.0, 0.0);
                q_after = moved(q2_held, t2_open, t, tau2, 1.0, 0.0);
                dq2 = q_after - q_before;
            end
            v1_new = v1 + (vin - v1 / gain1) * dt / (r1 * c1) - dq1 / c1;
            v2 = v2 + (0.5 * (v1 + v1_new) - v2 / gain2) * dt / (r2 * c2) - dq2 / c2;
            v1 = clip(v1_new);
            v2 = clip(v2);
            t_last = t;
        end
    endtask

    initial begin
        load_parameters();
        v1 = 0.0; v2 = 0.0; t_last = 0.0; vout = 0.0;
        d1_on = 0; d2_on = 0; q1_next = 0.0;
    end

    always @(vin) advance();

    // reset: integrators and every pending charge cleared
    always @(negedge irst_n) begin
        advance();
        v1 = 0.0; v2 = 0.0; d1_on = 0; d2_on = 0; q1_next = 0.0; vout = 0.0;
    end

    // rising edge of clk: the Cf dump ends (tau2 is a few ns against its 38 ns window), the
    // held output is read, and the int1 dump of the last sample runs in this period's d1 window
    always @(posedge clk) if (irst_n) begin
        advance();
        d2_on = 0;
        fork
            begin
                #(d1_start * 1e9);
                advance();
                q1_held = q1_next;
                q1_next = 0.0;
                t1_open = $realtime * 1e-9;
                t1_close = t1_open + d1_width;
                d1_on = 1;
                #(d1_width * 1e9);
                advance();
                d1_on = 0;
            end
        join_none
    end

    // sampling instant: Co and Cf take v2; after the non-overlap, Co shares with the reset load
    // (the output) and Cf starts its dump into int2
    always @(posedge clk_sample) if (irst_n) begin
        real y;
        #(ds * 1e9);
        advance();
        y = v2;
        #((d2_start - ds) * 1e9);
        advance();
        vout = co * y / (co + cl) + pedestal_offset + pedestal_gain * y
               + pedestal_cubic * y * y * y + pedestal_quintic * y * y * y * y * y;
        q1_next = co * vout;
        q2_held = cf * y;
        t2_open = $realtime * 1e-9;
        d2_on = 1;
    end

endmodule
