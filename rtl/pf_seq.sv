`timescale 1ns/1ps

// Wake and autozero sequencer of the photodiode front end. PD resets every
// flop, and we pass the release together with BIAS_OK through one two-flop
// synchroniser. While its output is high an 8-bit counter runs freely and
// wraps every 256 cycles; when it falls the counter and every output return
// to the reset state on the next edge, so a lost bias also drops READY. In the
// forced window after wake the counter waits at the last sample count until
// BIAS_SETTLED has been seen high, so a reference that is still rising keeps
// SAMPLE high. SETTLE_PHASE toggles at every edge until READY, so the flag's
// two hold capacitors take turns and each comparison spans one clock period.
// All outputs are registered, so the forced window and the periodic windows
// come out of one decode, and PD also forces them directly, before any clock
// edge has reset the flops.
module pf_seq (
    input  logic clk,
    input  logic pd,
    input  logic bias_ok,
    input  logic bias_settled,
    output logic sample,
    output logic emit,
    output logic ready,
    output logic settle_phase
);

    localparam logic [7:0] SampleLast = 8'd1;
    localparam logic [7:0] EmitFirst  = 8'd3;
    localparam logic [7:0] EmitLast   = 8'd254;

    logic       sync_first, running, settled;
    logic       sample_q, emit_q, ready_q, phase_q;
    logic       waiting, ready_next;
    logic [7:0] count, count_next;

    // Release synchroniser
    always_ff @(posedge clk or posedge pd)
        if (pd) {running, sync_first} <= 2'b00;
        else    {running, sync_first} <= {sync_first, bias_ok};

    // Settled flag
    // One flop is enough, because its output is only used at the next edge, a
    // whole period later, which leaves that period for metastability to
    // resolve. Unlike the counter it follows its input before the synchroniser
    // releases, which is harmless because only the wait at SampleLast reads it.
    always_ff @(posedge clk or posedge pd)
        if (pd) settled <= 1'b0;
        else    settled <= bias_settled;

    // Counter and output flops
    // These flops also leave reset on PD itself. Their D inputs equal their
    // reset values until running rises, so a release close to a clock edge
    // cannot upset them and only the synchronisers see the asynchronous edges.
    assign waiting    = count == SampleLast && !settled && !ready_q;
    assign count_next = !running ? 8'd0 : waiting ? count : count + 8'd1;
    assign ready_next = running && (ready_q || count_next == EmitFirst);

    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            count    <= 8'd0;
            sample_q <= 1'b1;
            emit_q   <= 1'b0;
            ready_q  <= 1'b0;
        end else begin
            count    <= count_next;
            sample_q <= count_next <= SampleLast;
            emit_q   <= count_next >= EmitFirst && count_next <= EmitLast;
            ready_q  <= ready_next;
        end

    // Settle phase
    // It stops low on the edge that raises READY and starts again on the edge
    // that drops it, so a rewake after a lost bias gets a working flag.
    always_ff @(posedge clk or posedge pd)
        if (pd) phase_q <= 1'b0;
        else    phase_q <= !ready_next && !phase_q;

    // Outputs
    // A flop with PD high from power-up is only reset at the first clock edge,
    // so PD gates each output as well. PD and the reset move each output the
    // same way, so the gate adds no glitch.
    assign sample = sample_q | pd;
    assign emit   = emit_q & ~pd;
    assign ready  = ready_q & ~pd;
    assign settle_phase = phase_q & ~pd;

endmodule
