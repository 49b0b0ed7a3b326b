`timescale 1ns/1ps

// Self-checking testbench of pf_seq
module tb_pf_seq;

    localparam real Period     = 3906.25;  // ns, 256 kHz
    localparam int  Cycles     = 256;
    localparam real Skew       = 2.0;      // ns, "just before" or "just after" an edge
    localparam real DelayMax   = 1.0;      // ns from an event to the output edge it causes
    localparam real ForcedMin  = 11700.0;  // ns of forced window after the bias is good
    localparam real WakeMax    = 25000.0;  // ns from PD release to READY
    localparam real BiasDelay  = 3000.0;   // ns, latest bias good for which WakeMax applies
    localparam int  EdgeLimit  = 2000;

    localparam logic [2:0] Reset = 3'b001;  // {ready, emit, sample}

    typedef enum { ByInput, ByEdge, ByLoss, ByPowerDown } cause_t;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic bias_ok = 1'b0;
    logic sample, emit, ready;
    logic [2:0] outputs;

    pf_seq dut (.clk, .pd, .bias_ok, .sample, .emit, .ready);

    assign outputs = {ready, emit, sample};

    always #(Period / 2) clk = ~clk;

    // Results
    int    checks = 0;
    int    failures = 0;
    string case_name = "power-up";

    // Window state
    logic [2:0] expected = Reset;
    logic [2:0] planned_before = Reset;
    logic [2:0] at_open;
    real        opened_at = 0.0;
    cause_t     opened_by = ByInput;
    int         opened_phase = -1;
    string      window_case = "power-up";

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0.3f us [%s] %s", opened_at / 1000.0, window_case, what);
        end
    endfunction

    function automatic void check_span(input string what, input bit present, input real start,
                                       input real stop, input real lower, input real upper);
        real span;
        span = stop - start;
        if (!present)
            check(1'b0, $sformatf("%s: no single edge", what));
        else
            check(span >= lower && span <= upper,
                  $sformatf("%s: %0.4f us, expected %0.4f to %0.4f us",
                            what, span / 1000.0, lower / 1000.0, upper / 1000.0));
    endfunction

    function automatic string name(input int index);
        case (index)
            0:       return "SAMPLE";
            1:       return "EMIT";
            default: return "READY";
        endcase
    endfunction

    // Output edges
    int  changes [3];
    real changed_at [3];

    always @(sample) begin changes[0]++; changed_at[0] = $realtime; end
    always @(emit)   begin changes[1]++; changed_at[1] = $realtime; end
    always @(ready)  begin changes[2]++; changed_at[2] = $realtime; end

    // Event times
    real pd_rose_at, pd_fell_at, bias_fell_at, good_at, release_at;
    real sample_rose_at, sample_fell_at, emit_rose_at, emit_fell_at, period_start_at;
    int  periods = 0;
    int  longest_periods = 0;

    // Windows
    // Each window runs from one event that may move an output (a rising clock
    // edge or a change of PD or BIAS_OK) up to the next one, and it is checked
    // just before that next event acts, so the DUT never races the check.
    task automatic open_window(input logic [2:0] snapshot, input logic [2:0] next,
                               input cause_t cause, input int phase);
        at_open = snapshot;
        planned_before = expected;
        expected = next;
        opened_at = $realtime;
        opened_by = cause;
        opened_phase = phase;
        window_case = case_name;
        for (int i = 0; i < 3; i++) changes[i] = 0;
    endtask

    task automatic time_edge(input int index);
        bit    present, rising;
        real   at;
        int    slot;
        string label;

        present = changes[index] == 1;
        at = changed_at[index];
        rising = expected[index];
        slot = opened_phase % Cycles;
        label = {name(index), rising ? " rise" : " fall"};

        case (opened_by)
            ByPowerDown: check_span({label, " after PD rose"}, present, pd_rose_at, at, 0.0, DelayMax);
            ByLoss:      check_span({label, " after BIAS_OK fell"}, present, bias_fell_at, at,
                                    2 * Period, 3 * Period);
            ByEdge: begin
                check_span({label, " after its clock edge"}, present, opened_at, at, 0.0, DelayMax);

                if (index == 0 && !rising && opened_phase == 2) begin
                    check_span("forced window after the bias was good", present, good_at, at,
                               (3 * Period > ForcedMin) ? 3 * Period : ForcedMin, 4 * Period);
                    check_span("SAMPLE fall after the synchronised release", present, release_at, at,
                               2 * Period - DelayMax, 2 * Period + DelayMax);
                    if (present) $display("forced window %0.3f us after the bias was good [%s]",
                                          (at - good_at) / 1000.0, window_case);
                    if (present) sample_fell_at = at;
                end else if (index == 0 && !rising && slot == 2) begin
                    check_span("periodic window", present, sample_rose_at, at,
                               2 * Period - DelayMax, 2 * Period + DelayMax);
                    if (present) sample_fell_at = at;
                end else if (index == 0 && rising && slot == 0) begin
                    check_span("autozero period", present, period_start_at, at,
                               Cycles * Period - DelayMax, Cycles * Period + DelayMax);
                    check_span("SAMPLE rise after EMIT fell", present, emit_fell_at, at,
                               Period - DelayMax, Period + DelayMax);
                    if (present) begin
                        sample_rose_at = at;
                        period_start_at = at;
                    end
                end else if (index == 1 && rising && opened_phase == 3) begin
                    check_span("EMIT rise after the bias was good", present, good_at, at,
                               4 * Period, 5 * Period);
                    if (present) emit_rose_at = at;
                end else if (index == 1 && rising && slot == 3) begin
                    check_span("EMIT rise after SAMPLE fell", present, sample_fell_at, at,
                               Period - DelayMax, Period + DelayMax);
                    if (present) begin
                        emit_rose_at = at;
                        periods++;
                        if (periods > longest_periods) longest_periods = periods;
                    end
                end else if (index == 1 && !rising && slot == Cycles - 1) begin
                    check_span("EMIT high", present, emit_rose_at, at,
                               (Cycles - 4) * Period - DelayMax, (Cycles - 4) * Period + DelayMax);
                    if (present) emit_fell_at = at;
                end else if (index == 2 && rising && opened_phase == 3) begin
                    check_span("READY after the bias was good", present, good_at, at,
                               4 * Period, 5 * Period);
                    check_span("READY after SAMPLE fell", present, sample_fell_at, at,
                               Period - DelayMax, Period + DelayMax);
                    if (good_at - pd_fell_at <= BiasDelay + DelayMax)
                        check_span("wake from PD release", present, pd_fell_at, at, 4 * Period, WakeMax);
                    if (present) $display("wake %0.3f us after PD fell, %0.3f us after the bias was good [%s]",
                                          (at - pd_fell_at) / 1000.0, (at - good_at) / 1000.0, window_case);
                end else
                    check(1'b0, $sformatf("%s planned at phase %0d, which the plan does not have",
                                          label, opened_phase));
            end
            default: check(1'b0, $sformatf("%s planned on an input change", label));
        endcase
    endtask

    task automatic close_window;
        for (int i = 0; i < 3; i++) begin
            check(outputs[i] === expected[i],
                  $sformatf("%s is %b, expected %b", name(i), outputs[i], expected[i]));
            check(changes[i] == int'(at_open[i] !== expected[i]),
                  $sformatf("%s changed %0d times, expected %0d", name(i), changes[i],
                            int'(at_open[i] !== expected[i])));
            if (expected[i] !== planned_before[i]) time_edge(i);
        end
    endtask

    // Plan model
    // The synchroniser takes PD low and BIAS_OK high together. The outputs at
    // each edge follow its output as it stood before that edge, counted in
    // cycles (phase) from the edge at which it rose.
    bit   first_stage = 1'b0;
    bit   released = 1'b0;
    bit   live = 1'b0;
    int   edge_count = 0;
    int   release_edge = 0;
    int   current_phase = -1;
    event edge_done;

    function automatic logic [2:0] planned(input int phase);
        int   slot;
        logic window, dark;
        slot = phase % Cycles;
        window = slot < 2;
        dark = slot == Cycles - 1 || slot < 3;
        return {logic'(phase >= 3), !dark, window};
    endfunction

    always @(posedge clk) begin
        logic [2:0] next;
        cause_t     cause;
        bit         was_live;

        close_window();
        edge_count++;

        was_live = live;
        live = released;
        released = first_stage;
        first_stage = !pd && bias_ok;
        if (released && !live) begin
            release_edge = edge_count;
            release_at = $realtime;
            period_start_at = $realtime;
        end

        if (live) begin
            current_phase = edge_count - release_edge;
            next = planned(current_phase);
            cause = ByEdge;
        end else begin
            current_phase = -1;
            next = Reset;
            cause = was_live ? ByLoss : ByEdge;
            periods = 0;
        end
        open_window(outputs, next, cause, current_phase);
        -> edge_done;
    end

    // Stimulus
    function automatic void check_clear_of_edge();
        real offset;
        offset = $realtime - Period / 2;
        offset = offset - Period * $floor(offset / Period);
        if (offset < Skew / 2 || offset > Period - Skew / 2)
            $fatal(1, "stimulus at %0.3f us lands on a clock edge", $realtime / 1000.0);
    endfunction

    task automatic drive_pd(input logic level);
        logic [2:0] snapshot;
        check_clear_of_edge();
        close_window();
        snapshot = outputs;
        pd = level;
        if (level) begin
            pd_rose_at = $realtime;
            first_stage = 1'b0;
            released = 1'b0;
            live = 1'b0;
            current_phase = -1;
            periods = 0;
            open_window(snapshot, Reset, ByPowerDown, -1);
        end else begin
            pd_fell_at = $realtime;
            if (bias_ok) good_at = $realtime;
            open_window(snapshot, expected, ByInput, current_phase);
        end
    endtask

    task automatic drive_bias(input logic level);
        logic [2:0] snapshot;
        check_clear_of_edge();
        close_window();
        snapshot = outputs;
        bias_ok = level;
        if (level && !pd) good_at = $realtime;
        if (!level) bias_fell_at = $realtime;
        open_window(snapshot, expected, ByInput, current_phase);
    endtask

    task automatic after_edges(input int count, input real offset);
        repeat (count) @(edge_done);
        #(offset);
    endtask

    task automatic at_phase(input int phase, input real offset);
        int waited;
        waited = 0;
        do begin
            @(edge_done);
            waited++;
            if (waited > EdgeLimit) $fatal(1, "phase %0d not reached in %0d edges", phase, EdgeLimit);
        end while (current_phase != phase);
        #(offset);
    endtask

    initial begin
        #(Skew);
        open_window(outputs, Reset, ByInput, -1);

        after_edges(2, Period / 2);
        case_name = "bias early, PD released just after an edge";
        drive_bias(1'b1);
        after_edges(2, Skew);
        drive_pd(1'b0);

        at_phase(4 * Cycles + 80, Period / 3);
        case_name = "PD inside a hold";
        drive_pd(1'b1);

        after_edges(3, Period - Skew);
        case_name = "PD released just before an edge";
        drive_pd(1'b0);

        at_phase(Cycles, Period / 2);
        case_name = "PD inside a window";
        drive_pd(1'b1);

        after_edges(3, Period / 2);
        case_name = "PD inside the forced window";
        drive_pd(1'b0);
        at_phase(1, Period / 2);
        drive_pd(1'b1);

        after_edges(3, Period / 4);
        case_name = "PD pulse between two edges inside a hold";
        drive_pd(1'b0);
        at_phase(40, Period / 4);
        drive_pd(1'b1);
        #(Period / 2);
        drive_pd(1'b0);
        at_phase(8, Period / 2);
        drive_pd(1'b1);

        after_edges(2, Period / 2);
        case_name = "bias 40 us late";
        drive_bias(1'b0);
        after_edges(2, Period / 4);
        drive_pd(1'b0);
        #40000.0;
        drive_bias(1'b1);
        at_phase(Cycles + 8, Period / 2);
        drive_pd(1'b1);

        after_edges(2, Period / 2);
        case_name = "bias 3 us late, just after an edge";
        drive_bias(1'b0);
        after_edges(2, Period + Skew - BiasDelay);
        drive_pd(1'b0);
        #(BiasDelay);
        drive_bias(1'b1);

        at_phase(100, Period / 3);
        case_name = "bias lost inside a hold";
        drive_bias(1'b0);
        #20000.0;
        drive_bias(1'b1);

        at_phase(Cycles, Period / 2);
        case_name = "bias lost inside a window";
        drive_bias(1'b0);
        #10000.0;
        drive_bias(1'b1);
        at_phase(Cycles + 8, Period / 2);
        drive_pd(1'b1);

        case_name = "end";
        after_edges(4, Period / 2);
        close_window();
        check(longest_periods >= 3,
              $sformatf("%0d whole autozero periods in one run, expected at least 3", longest_periods));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
