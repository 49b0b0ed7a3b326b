`timescale 1ns/1ps

// Stimulus and record of the front-end model, set by plusargs (see simulate.py)
module tb_photofront;

    localparam real ClockNs = 3906.25;
    localparam real RowNs = ClockNs / 5.0;
    localparam real StimulusNs = 20.0;
    localparam real IrefA = 10e-6;
    localparam real Pi = 3.14159265358979323846;

    logic clk, pd;
    logic sample, emit, ready, bgood, bsettled;
    real iph_a, iref_a, out_v, vref_v;

    real idc_a, tone_a, tone_hz, stop_s, release_s, iref_delay_s, iref_ramp_s;
    integer gated;
    reg [8*1024-1:0] record_path;
    integer record;
    real row_ns;

    photofront_model dut (
        .clk(clk),
        .pd(pd),
        .iph_a(iph_a),
        .iref_a(iref_a),
        .sample(sample),
        .emit(emit),
        .ready(ready),
        .bgood(bgood),
        .bsettled(bsettled),
        .out_v(out_v),
        .vref_v(vref_v)
    );

    function automatic real tone_at(input real time_ns);
        tone_at = tone_a * $sin(2.0 * Pi * tone_hz * time_ns * 1e-9);
        if (gated != 0 && emit !== 1'b1) tone_at = 0.0;
    endfunction

    function automatic real iref_at(input real time_ns);
        real start_ns;
        start_ns = (release_s + iref_delay_s) * 1e9;
        if (pd !== 1'b0 || time_ns <= start_ns) iref_at = 0.0;
        else if (time_ns >= start_ns + iref_ramp_s * 1e9) iref_at = IrefA;
        else iref_at = IrefA * (time_ns - start_ns) / (iref_ramp_s * 1e9);
    endfunction

    // Settings
    initial begin
        idc_a = 20e-6;
        tone_a = 0.2e-6;
        tone_hz = 4.0e3;
        gated = 1;
        stop_s = 1.1e-3;
        release_s = 2.0 * ClockNs * 1e-9 + 20e-9;
        iref_delay_s = 0.0;
        iref_ramp_s = 1e-6;
        record_path = "photofront.rec";
        void'($value$plusargs("idc_a=%g", idc_a));
        void'($value$plusargs("tone_a=%g", tone_a));
        void'($value$plusargs("tone_hz=%g", tone_hz));
        void'($value$plusargs("gated=%d", gated));
        void'($value$plusargs("stop_s=%g", stop_s));
        void'($value$plusargs("release_s=%g", release_s));
        void'($value$plusargs("iref_delay_s=%g", iref_delay_s));
        void'($value$plusargs("iref_ramp_s=%g", iref_ramp_s));
        void'($value$plusargs("record=%s", record_path));
        if (stop_s <= release_s || tone_hz <= 0.0 || iref_delay_s < 0.0 || iref_ramp_s <= 0.0)
            $fatal(1, "tb_photofront: stop_s must follow release_s, tone_hz and iref_ramp_s be positive and iref_delay_s not negative");

        $display("tb_photofront: idc_a = %.9e", idc_a);
        $display("tb_photofront: tone_a = %.9e", tone_a);
        $display("tb_photofront: tone_hz = %.9e", tone_hz);
        $display("tb_photofront: gated = %0d", gated);
        $display("tb_photofront: stop_s = %.9e", stop_s);
        $display("tb_photofront: release_s = %.9e", release_s);
        $display("tb_photofront: iref_delay_s = %.9e", iref_delay_s);
        $display("tb_photofront: iref_ramp_s = %.9e", iref_ramp_s);

        record = $fopen(record_path, "w");
        if (record == 0) $fatal(1, "tb_photofront: cannot open the record %0s", record_path);
        $fwrite(record, "time out vref sample emit ready tone pd bgood bsettled\n");
    end

    // Clock and power-down
    // PD rises from X at time 0, which resets every flop of the sequencer, and
    // the clock rises on whole periods so the rows fall halfway between edges.
    initial begin
        pd = 1'b1;
        clk = 1'b1;
        fork
            forever begin
                #(ClockNs / 2.0) clk = 1'b0;
                #(ClockNs / 2.0) clk = 1'b1;
            end
            #(release_s * 1e9) pd = 1'b0;
        join
    end

    // Photocurrent and reference
    // Both are updated halfway between the model's 20 ns steps, so every step
    // integrates the value at its own middle.
    initial begin
        iph_a = idc_a;
        iref_a = 0.0;
        #(StimulusNs / 2.0);
        forever begin
            iph_a = idc_a + tone_at($realtime);
            iref_a = iref_at($realtime);
            #(StimulusNs);
        end
    end

    // Record
    initial begin : rows
        integer row;
        row = 0;
        forever begin
            row_ns = (row + 0.5) * RowNs;
            if (row_ns > stop_s * 1e9) begin
                $fclose(record);
                $finish;
            end
            #(row_ns - $realtime);
            $fwrite(record, "%.9e %.9e %.9e %0d %0d %0d %.9e %0d %0d %0d\n",
                    $realtime * 1e-9, out_v, vref_v, sample, emit, ready, tone_at($realtime), pd, bgood,
                    bsettled);
            row = row + 1;
        end
    end

endmodule
