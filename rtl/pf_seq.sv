`timescale 1ns/1ps

// Wake and autozero sequencer of the photodiode front end. PD resets every
// flop, and we pass the release together with BIAS_OK through one two-flop
// synchroniser. While its output is high an 8-bit counter runs freely and
// wraps every 256 cycles; when it falls the counter and every output return
// to the reset state on the next edge, so a lost bias also drops READY. All
// three outputs are registered from the next counter value, so the forced
// window after wake and the periodic windows come out of one decode, and PD
// also forces them directly, before any clock edge has reset the flops.
module pf_seq (
    input  logic clk,
    input  logic pd,
    input  logic bias_ok,
    output logic sample,
    output logic emit,
    output logic ready
);

    localparam logic [7:0] SampleLast = 8'd1;
    localparam logic [7:0] EmitFirst  = 8'd3;
    localparam logic [7:0] EmitLast   = 8'd254;

    logic       sync_first, running;
    logic       sample_q, emit_q, ready_q;
    logic [7:0] count, count_next;

    // Release synchroniser
    always_ff @(posedge clk or posedge pd)
        if (pd) {running, sync_first} <= 2'b00;
        else    {running, sync_first} <= {sync_first, bias_ok};

    // Counter and output flops
    // These flops also leave reset on PD itself. Their D inputs equal their
    // reset values until running rises, so a release close to a clock edge
    // cannot upset them and only the synchroniser sees the asynchronous edges.
    assign count_next = running ? count + 8'd1 : 8'd0;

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
            ready_q  <= running && (ready_q || count_next == EmitFirst);
        end

    // Outputs
    // A flop with PD high from power-up is only reset at the first clock edge,
    // so PD gates each output as well. PD and the reset move each output the
    // same way, so the gate adds no glitch.
    assign sample = sample_q | pd;
    assign emit   = emit_q & ~pd;
    assign ready  = ready_q & ~pd;

endmodule
