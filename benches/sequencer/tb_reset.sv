`timescale 1ns/1ps

// Reset test of pf_seq with PD high from time zero
module tb_reset;

    localparam real Period      = 3906.25;  // ns, 256 kHz
    localparam real Step        = 5.0;      // ns between fine samples
    localparam int  StartCycles = 20;       // the second copy's clock is held low this long
    localparam int  PowerDown   = 30;       // cycles with PD high
    localparam int  Run         = 300;      // cycles after the release
    localparam real ReleaseAt   = PowerDown * Period + Period / 4;
    localparam int  Listed      = 20;

    // PD, BIAS_OK and BIAS_SETTLED take their levels in the declarations, so
    // none has an edge at time zero and only the PD gates can define the
    // outputs at first.
    logic pd = 1'b1;
    logic bias_ok = 1'b1;
    logic bias_settled = 1'b1;
    logic clk_running = 1'b0;
    logic clk_stopped = 1'b0;
    logic [3:0] running_outputs, stopped_outputs;

    pf_seq running (.clk(clk_running), .pd, .bias_ok, .bias_settled, .sample(running_outputs[0]),
                    .emit(running_outputs[1]), .ready(running_outputs[2]),
                    .settle_phase(running_outputs[3]));
    pf_seq stopped (.clk(clk_stopped), .pd, .bias_ok, .bias_settled, .sample(stopped_outputs[0]),
                    .emit(stopped_outputs[1]), .ready(stopped_outputs[2]),
                    .settle_phase(stopped_outputs[3]));

    always #(Period / 2) clk_running = ~clk_running;

    // The stopped clock starts while PD is still high and with another phase,
    // because a flop in the RTL only takes PD at an edge of PD or of its clock.
    initial begin
        #(StartCycles * Period + Period / 3);
        forever #(Period / 2) clk_stopped = ~clk_stopped;
    end

    // Sampling
    int samples = 0;
    int unknown = 0;

    function automatic string name(input int index);
        case (index)
            0:       return "sample";
            1:       return "emit";
            2:       return "ready";
            default: return "settle_phase";
        endcase
    endfunction

    function automatic void inspect(input string copy, input logic [3:0] outputs);
        for (int i = 0; i < 4; i++) begin
            samples++;
            if ($isunknown(outputs[i])) begin
                unknown++;
                if (unknown <= Listed)
                    $display("UNKNOWN %0.3f us %s.%s is %b", $realtime / 1000.0, copy, name(i), outputs[i]);
            end
        end
    endfunction

    function automatic void inspect_both();
        inspect("running", running_outputs);
        inspect("stopped", stopped_outputs);
    endfunction

    always @(clk_running) #0.001 inspect_both();
    always @(clk_stopped) #0.001 inspect_both();

    initial begin
        #0.001;
        while ($realtime < ReleaseAt + 10 * Period) begin
            inspect_both();
            #(Step);
        end
    end

    // Release and run
    initial begin
        #(ReleaseAt);
        pd = 1'b0;
        #(Run * Period);

        if (unknown > Listed) $display("%0d more unknown outputs not listed", unknown - Listed);
        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
