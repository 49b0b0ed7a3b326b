`timescale 1ns/1ps

// Real-number model of the photodiode front end around the pf_seq RTL. A fixed
// step integrates the TIA's first-order pole and the memory loop's time
// constant, and the memory holds its current between windows with an error
// taken at SAMPLE's fall and a linear droop. The bias-settled flag compares
// IREF with its own sample from the last toggle of pf_seq's SETTLE_PHASE, one
// clock period earlier, and says settled while IREF has risen by less than
// bset_delta since. Every parameter can be replaced by a plusarg of the same name at time
// 0 (+zt_ohm=121e3).
module photofront_model #(
    parameter real vref_v0       = 0.476,
    parameter real zt_ohm        = 98.5e3,
    parameter real tia_pole_hz   = 390e3,
    parameter real tau_mem_s     = 0.3e-6,
    parameter real is_error_a    = 30.7e-9,
    parameter real out_offset_v  = 3.46e-3,
    parameter real droop_a_per_s = -4.9e-6,
    parameter real bias_trip_a   = 7.6e-6,
    parameter real bias_delay_s  = 0.5e-6,
    parameter real bset_delta    = 0.0102
) (
    input  logic clk,
    input  logic pd,
    input  real  iph_a,
    input  real  iref_a,
    output logic sample,
    output logic emit,
    output logic ready,
    output logic bgood,
    output logic bsettled,
    output real  out_v,
    output real  vref_v
);

    localparam real StepNs = 20.0;
    localparam real StepS = StepNs * 1e-9;
    localparam real IrefNominalA = 10e-6;
    localparam real Pi = 3.14159265358979323846;

    real vref0, zt, pole_hz, tau_mem, is_error, offset, droop, trip, delay;
    real settle_delta, settle_held_a;
    real tia_step, mem_step;
    real held_a, target_v, trip_since;
    logic tripped, sample_last, settle_phase;

    pf_seq sequencer (
        .clk(clk),
        .pd(pd),
        .bias_ok(bgood),
        .bias_settled(bsettled),
        .sample(sample),
        .emit(emit),
        .ready(ready),
        .settle_phase(settle_phase)
    );

    // Parameters and plusargs
    initial begin
        vref0 = vref_v0;
        zt = zt_ohm;
        pole_hz = tia_pole_hz;
        tau_mem = tau_mem_s;
        is_error = is_error_a;
        offset = out_offset_v;
        droop = droop_a_per_s;
        trip = bias_trip_a;
        delay = bias_delay_s;
        settle_delta = bset_delta;
        void'($value$plusargs("vref_v0=%g", vref0));
        void'($value$plusargs("zt_ohm=%g", zt));
        void'($value$plusargs("tia_pole_hz=%g", pole_hz));
        void'($value$plusargs("tau_mem_s=%g", tau_mem));
        void'($value$plusargs("is_error_a=%g", is_error));
        void'($value$plusargs("out_offset_v=%g", offset));
        void'($value$plusargs("droop_a_per_s=%g", droop));
        void'($value$plusargs("bias_trip_a=%g", trip));
        void'($value$plusargs("bias_delay_s=%g", delay));
        void'($value$plusargs("bset_delta=%g", settle_delta));
        $display("photofront_model: vref_v0 = %.9e", vref0);
        $display("photofront_model: zt_ohm = %.9e", zt);
        $display("photofront_model: tia_pole_hz = %.9e", pole_hz);
        $display("photofront_model: tau_mem_s = %.9e", tau_mem);
        $display("photofront_model: is_error_a = %.9e", is_error);
        $display("photofront_model: out_offset_v = %.9e", offset);
        $display("photofront_model: droop_a_per_s = %.9e", droop);
        $display("photofront_model: bias_trip_a = %.9e", trip);
        $display("photofront_model: bias_delay_s = %.9e", delay);
        $display("photofront_model: bset_delta = %.9e", settle_delta);
        if (zt <= 0.0 || pole_hz <= 0.0 || tau_mem <= 0.0 || trip <= 0.0 || delay < 0.0)
            $fatal(1, "photofront_model: zt_ohm, tia_pole_hz, tau_mem_s and bias_trip_a must be positive, bias_delay_s not negative");
        if (settle_delta <= 0.0 || settle_delta >= 1.0)
            $fatal(1, "photofront_model: bset_delta must be from 0 to below 1");

        // Each state relaxes exactly over one step for an input held over it,
        // so the step needs no relation to the time constants for stability.
        tia_step = 1.0 - $exp(-2.0 * Pi * pole_hz * StepS);
        mem_step = 1.0 - $exp(-StepS / tau_mem);

        held_a = 0.0;
        out_v = 0.0;
        vref_v = 0.0;
        bgood = 1'b0;
        bsettled = 1'b0;
        settle_held_a = 0.0;
        tripped = 1'b0;
        trip_since = 0.0;
        sample_last = 1'b1;
    end

    // Sample of the flag
    // pf_bset holds the sense voltage on a fresh plate at each toggle, and
    // both plates sit at zero current in power-down.
    always @(settle_phase or pd)
        settle_held_a = pd ? 0.0 : iref_a;

    // Fixed-step loop
    always begin
        #(StepNs);

        // Bias and bias-good
        if (pd) begin
            vref_v = 0.0;
            tripped = 1'b0;
            bgood = 1'b0;
        end else begin
            vref_v = vref0 * iref_a / IrefNominalA;
            if (iref_a < trip) begin
                tripped = 1'b0;
                bgood = 1'b0;
            end else begin
                if (!tripped) trip_since = $realtime * 1e-9;
                tripped = 1'b1;
                bgood = ($realtime * 1e-9 - trip_since) >= delay;
            end
        end

        // Bias-settled flag
        bsettled = !pd && iref_a * (1.0 - settle_delta) < settle_held_a;

        // Current memory
        // C_SH is discharged in power-down, and the P clamp keeps the loop
        // from sampling until bgood lets it go.
        if (pd)
            held_a = 0.0;
        else if (sample === 1'b1) begin
            if (bgood) held_a = held_a + (iph_a - held_a) * mem_step;
        end else if (sample === 1'b0) begin
            if (sample_last === 1'b1) held_a = held_a + is_error;
            held_a = held_a + droop * StepS;
        end
        sample_last = pd ? 1'b1 : sample;

        // Transimpedance stage
        if (pd)
            out_v = 0.0;
        else begin
            target_v = vref_v + offset;
            if (sample === 1'b0) target_v = target_v + zt * (iph_a - held_a);
            out_v = out_v + (target_v - out_v) * tia_step;
        end
    end

endmodule
