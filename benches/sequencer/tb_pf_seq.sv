`timescale 1ns/1ps

// Self-checking testbench of pf_seq inside the real-number model of the front end
module tb_pf_seq;

    localparam real Period         = 3906.25;   // ns, 256 kHz
    localparam int  Cycles         = 256;
    localparam real Skew           = 2.0;       // ns, "just before" or "just after" an edge
    localparam real DelayMax       = 1.0;       // ns from an event to the output edge it causes
    localparam real ForcedMin      = 11700.0;   // ns of forced window after the bias is good
    localparam real WakeMax        = 25000.0;   // ns from PD release to READY
    localparam real BiasDelay      = 3000.0;    // ns, latest bias good for which WakeMax applies
    localparam int  EdgeLimit      = 2000;
    localparam real StepNs         = 20.0;      // the model's fixed step
    localparam real IrefNominal    = 10e-6;
    localparam real Photocurrent   = 20e-6;
    localparam real ReadyErrorMax  = 5e-3;      // V, OUT - VREF while READY is high
    localparam real WindowErrorMax = 10e-6;     // V, OUT - VREF - offset as a window ends

    localparam logic [2:0] Reset = 3'b001;  // {ready, emit, sample}

    typedef enum { ByInput, ByEdge, ByLoss, ByPowerDown } cause_t;

    logic clk = 1'b0;
    logic pd = 1'b1;
    real  iph_a = Photocurrent;
    real  iref_a = IrefNominal;
    logic sample, emit, ready, bgood, bsettled;
    real  out_v, vref_v;
    logic [2:0] outputs;

    photofront_model dut (.clk, .pd, .iph_a, .iref_a, .sample, .emit, .ready, .bgood, .bsettled, .out_v,
                          .vref_v);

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
    bit         watching = 1'b0;

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0.3f us [%s] %s", $realtime / 1000.0, window_case, what);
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
    real pd_rose_at, pd_fell_at, bias_fell_at, good_at, release_at, settled_at;
    real sample_rose_at, sample_fell_at, emit_rose_at, emit_fell_at, period_start_at;
    int  periods = 0;
    int  longest_periods = 0;
    int  held = 0;      // edges at which the forced window waited for bsettled

    // Windows
    // Each window runs from one event that may move an output (a rising clock
    // edge or a change of PD or bgood) up to the next one, and it is checked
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
            ByLoss:      check_span({label, " after bgood fell"}, present, bias_fell_at, at,
                                    2 * Period, 3 * Period);
            ByEdge: begin
                check_span({label, " after its clock edge"}, present, opened_at, at, 0.0, DelayMax);

                if (index == 0 && !rising && opened_phase == 2) begin
                    check_span("forced window after the bias was good", present, good_at, at,
                               ((3 * Period > ForcedMin) ? 3 * Period : ForcedMin) + held * Period,
                               (4 + held) * Period);
                    check_span("SAMPLE fall after the synchronised release", present, release_at, at,
                               (2 + held) * Period - DelayMax, (2 + held) * Period + DelayMax);
                    if (held > 0)
                        check_span("SAMPLE fall after bsettled rose", present, settled_at, at,
                                   Period, 2 * Period + DelayMax);
                    if (present && held == 0)
                        $display("forced window %0.3f us after the bias was good [%s]", (at - good_at) / 1000.0,
                                 window_case);
                    if (present && held > 0)
                        $display("forced window %0.3f us after the bias was good, %0.3f us after bsettled [%s]",
                                 (at - good_at) / 1000.0, (at - settled_at) / 1000.0, window_case);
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
                               (4 + held) * Period, (5 + held) * Period);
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
                               (4 + held) * Period, (5 + held) * Period);
                    check_span("READY after SAMPLE fell", present, sample_fell_at, at,
                               Period - DelayMax, Period + DelayMax);
                    // bgood only moves on the model's grid, so the worst-phase
                    // case lands up to one step past BiasDelay.
                    if (good_at - pd_fell_at <= BiasDelay + StepNs && held == 0)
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

    // Settle phase
    // A reference flop of the bench's own: after every rising edge the phase
    // has toggled if READY is still low, and it is low with READY high or PD
    // high. It is checked half a nanosecond after each edge and each change of
    // PD, where no other input moves, and must change only where it toggles.
    logic phase_expected = 1'b0;
    logic phase_checked = 1'b0;
    int   phase_changes = 0;
    int   phase_toggles = 0;
    int   phase_restarts = 0;
    bit   ready_seen = 1'b0;

    always @(dut.settle_phase) phase_changes++;

    task automatic check_phase(input string event_name);
        check(dut.settle_phase === phase_expected,
              $sformatf("SETTLE_PHASE is %b after %s, expected %b", dut.settle_phase, event_name,
                        phase_expected));
        check(phase_changes == int'(phase_checked !== phase_expected),
              $sformatf("SETTLE_PHASE changed %0d times before %s, expected %0d", phase_changes, event_name,
                        int'(phase_checked !== phase_expected)));
        phase_changes = 0;
        phase_checked = phase_expected;
    endtask

    always @(posedge clk) begin
        #0.5;
        if (pd !== 1'b0 || ready === 1'b1) phase_expected = 1'b0;
        else begin
            phase_expected = !phase_expected;
            phase_toggles++;
            if (ready_seen) phase_restarts++;
        end
        if (pd !== 1'b0) ready_seen = 1'b0;
        else if (ready === 1'b1) ready_seen = 1'b1;
        check_phase("a rising edge");
    end

    always @(pd) begin
        #0.5;
        if (pd !== 1'b0) begin
            phase_expected = 1'b0;
            ready_seen = 1'b0;
        end
        check_phase("a change of PD");
    end

    // Checks on OUT
    // These run at rising edges, which always fall between two steps of the
    // model, so OUT and VREF are stable while they are read.
    real ready_error_worst = 0.0;
    real window_error_worst = 0.0;
    int  ready_samples = 0;
    int  window_ends = 0;

    task automatic check_out(input logic [2:0] next);
        real error;

        if (pd !== 1'b0 || bgood !== 1'b1) return;

        if (ready === 1'b1) begin
            error = out_v - vref_v;
            if (error < 0) error = -error;
            if (error > ready_error_worst) ready_error_worst = error;
            ready_samples++;
            check(error <= ReadyErrorMax,
                  $sformatf("OUT - VREF is %0.3f mV with READY high", (out_v - vref_v) * 1e3));
        end

        if (sample === 1'b1 && next[0] === 1'b0) begin
            error = out_v - vref_v - dut.offset;
            if (error < 0) error = -error;
            if (error > window_error_worst) window_error_worst = error;
            window_ends++;
            check(error <= WindowErrorMax,
                  $sformatf("OUT - VREF - offset is %0.3f uV as SAMPLE falls",
                            (out_v - vref_v - dut.offset) * 1e6));
        end
    endtask

    // Plan model
    // The synchroniser takes PD low and bgood high together. The outputs at
    // each edge follow its output as it stood before that edge, counted in
    // cycles (phase) from the edge at which it rose. In the forced window the
    // phase waits at 1 until an edge has seen bsettled high, and each edge that
    // waits is counted in held.
    bit   first_stage = 1'b0;
    bit   released = 1'b0;
    bit   live = 1'b0;
    bit   settled_seen = 1'b0;
    int   edge_count = 0;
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
        bit         was_live, waiting;

        close_window();
        edge_count++;

        was_live = live;
        live = released;
        released = first_stage;
        first_stage = !pd && bgood;
        waiting = current_phase == 1 && !settled_seen;
        settled_seen = !pd && bsettled;
        if (released && !live) begin
            release_at = $realtime;
            period_start_at = $realtime;
            held = 0;
        end

        if (live) begin
            if (!was_live) current_phase = 1;
            else if (waiting) begin
                held++;
                period_start_at += Period;
            end
            else current_phase++;
            next = planned(current_phase);
            cause = ByEdge;
        end else begin
            current_phase = -1;
            next = Reset;
            cause = was_live ? ByLoss : ByEdge;
            periods = 0;
        end
        check_out(next);
        open_window(outputs, next, cause, current_phase);
        -> edge_done;
    end

    // bgood as BIAS_OK
    // The model moves bgood at its own steps, which never fall on a clock edge
    // (edges sit 0.625 ns or more off the 20 ns grid).
    always @(bgood) if (watching) begin
        logic [2:0] snapshot;
        close_window();
        snapshot = outputs;
        if (bgood === 1'b1 && pd === 1'b0) good_at = $realtime;
        if (bgood !== 1'b1) bias_fell_at = $realtime;
        open_window(snapshot, expected, ByInput, current_phase);
    end

    // bsettled moves no output by itself, only through the edge that samples it
    always @(bsettled) if (bsettled === 1'b1) settled_at = $realtime;

    // Stimulus
    // PD and IREF move halfway between steps where they can, and never within
    // 1 ns of a step, so the model sees each change at a known step.
    function automatic real offset_in(input real at, input real span);
        return at - span * $floor(at / span);
    endfunction

    function automatic bit near_step(input real at);
        real offset;
        offset = offset_in(at, StepNs);
        return offset < Skew / 2 || offset > StepNs - Skew / 2;
    endfunction

    function automatic void check_clear();
        real offset;
        offset = offset_in($realtime - Period / 2, Period);
        if (offset < Skew / 2 || offset > Period - Skew / 2)
            $fatal(1, "stimulus at %0.3f us lands on a clock edge", $realtime / 1000.0);
        if (near_step($realtime))
            $fatal(1, "stimulus at %0.3f us lands on a step of the model", $realtime / 1000.0);
    endfunction

    task automatic drive_pd(input logic level);
        logic [2:0] snapshot;
        check_clear();
        close_window();
        snapshot = outputs;
        pd = level;
        if (level) begin
            pd_rose_at = $realtime;
            first_stage = 1'b0;
            released = 1'b0;
            live = 1'b0;
            settled_seen = 1'b0;
            current_phase = -1;
            periods = 0;
            open_window(snapshot, Reset, ByPowerDown, -1);
        end else begin
            pd_fell_at = $realtime;
            if (bgood === 1'b1) good_at = $realtime;
            open_window(snapshot, expected, ByInput, current_phase);
        end
    endtask

    task automatic drive_iref(input real amps);
        check_clear();
        iref_a = amps;
    endtask

    // The flag is forced over the model's own, away from every clock edge.
    // It is forced to the level that the model holds, or released with PD high,
    // so that it moves only where a case moves it.
    task automatic force_settled(input logic level);
        check_clear();
        if (level) force dut.bsettled = 1'b1;
        else       force dut.bsettled = 1'b0;
    endtask

    task automatic release_settled;
        if (pd !== 1'b1) $fatal(1, "bsettled released with PD low");
        release dut.bsettled;
    endtask

    task automatic wait_clear(input real delay);
        if (near_step($realtime + delay)) delay += StepNs / 2;
        #(delay);
    endtask

    task automatic wait_until(input real at);
        if (at <= $realtime) $fatal(1, "stimulus planned at %0.3f us is already past", at / 1000.0);
        #(at - $realtime);
    endtask

    // A drive close to an edge moves on to a later edge rather than onto a step.
    task automatic after_edges(input int count, input real offset);
        repeat (count) @(edge_done);
        while (near_step($realtime + offset)) @(edge_done);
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
        wait_clear(offset);
    endtask

    // Placing bgood
    // bgood rises at the first step that has seen IREF at or above the trip,
    // with PD low, for the model's delay. The delay is compared in seconds, so
    // it rounds to 25 or 26 steps depending on the absolute time, and some
    // steps cannot be reached at all. We therefore redo the model's own
    // arithmetic to find the step that starts the count, and take the first
    // edge that has a step within Skew on the wanted side and reachable.
    function automatic real good_from(input real trip_at);
        real at;
        at = trip_at;
        while (at * 1e-9 - trip_at * 1e-9 < dut.delay) at += StepNs;
        return at;
    endfunction

    task automatic place_good(input bit after, input real earliest, output real good_step,
                              output real trip_step);
        real edge_at;
        edge_at = Period / 2 + Period * $ceil((earliest - Period / 2) / Period);
        for (int tries = 0; tries < 64; tries++) begin
            good_step = StepNs * $floor(edge_at / StepNs) + (after ? StepNs : 0.0);
            if ((after ? good_step - edge_at : edge_at - good_step) < Skew) begin
                trip_step = good_step;
                while (good_from(trip_step) > good_step) trip_step -= StepNs;
                if (good_from(trip_step) == good_step && trip_step - StepNs > earliest) return;
            end
            edge_at += Period;
        end
        $fatal(1, "no edge after %0.3f us lets bgood rise just %s it", earliest / 1000.0,
               after ? "after" : "before");
    endtask

    task automatic expect_good(input real good_step);
        wait_until(good_step + StepNs / 2);
        check(bgood === 1'b1 && good_at == good_step,
              $sformatf("bgood rose at %0.4f us, placed at %0.4f us", good_at / 1000.0, good_step / 1000.0));
    endtask

    real good_step, trip_step;

    initial begin
        #(Skew);
        watching = 1'b1;
        open_window(outputs, Reset, ByInput, -1);

        after_edges(2, Skew);
        case_name = "IREF early, PD released just after an edge";
        drive_pd(1'b0);

        at_phase(4 * Cycles + 80, Period / 3);
        case_name = "PD inside a hold";
        drive_pd(1'b1);

        after_edges(3, Period - Skew);
        case_name = "IREF early, PD released just before an edge";
        drive_pd(1'b0);

        at_phase(Cycles, Period / 2);
        case_name = "PD inside a window";
        drive_pd(1'b1);

        case_name = "IREF early, bias good just before an edge";
        place_good(1'b0, $realtime + 2 * Period, good_step, trip_step);
        wait_until(trip_step - StepNs / 2);
        drive_pd(1'b0);
        expect_good(good_step);
        at_phase(8, Period / 2);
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
        wait_clear(Period / 2);
        drive_pd(1'b0);
        at_phase(8, Period / 2);
        drive_pd(1'b1);

        after_edges(2, Period / 2);
        case_name = "IREF 40 us late";
        drive_iref(0.0);
        after_edges(2, Period / 4);
        drive_pd(1'b0);
        wait_clear(40000.0);
        drive_iref(IrefNominal);
        at_phase(Cycles + 8, Period / 2);
        drive_pd(1'b1);

        // PD is released half a step more than BiasDelay ahead of bgood, so
        // the bias comes good at least 3 us late at the worst phase.
        after_edges(2, Period / 2);
        case_name = "IREF 3 us late, bias good just after an edge";
        drive_iref(0.0);
        place_good(1'b1, $realtime + BiasDelay + 2 * Period, good_step, trip_step);
        wait_until(good_step - BiasDelay - StepNs / 2);
        drive_pd(1'b0);
        wait_until(trip_step - StepNs / 2);
        drive_iref(IrefNominal);
        expect_good(good_step);

        at_phase(100, Period / 3);
        case_name = "IREF lost inside a hold";
        drive_iref(0.0);
        wait_clear(20000.0);
        drive_iref(IrefNominal);

        at_phase(Cycles, Period / 2);
        case_name = "IREF lost inside a window";
        drive_iref(0.0);
        wait_clear(10000.0);
        drive_iref(IrefNominal);
        at_phase(Cycles + 8, Period / 2);
        drive_pd(1'b1);

        // Bias-settled flag
        after_edges(2, Period / 2);
        case_name = "bsettled 30 us after bgood";
        force_settled(1'b0);
        after_edges(2, Period / 4);
        drive_pd(1'b0);
        wait_clear(30000.0);
        force_settled(1'b1);
        at_phase(Cycles + 8, Period / 2);
        drive_pd(1'b1);
        release_settled();

        after_edges(2, Period / 2);
        case_name = "bsettled just before an edge";
        force_settled(1'b0);
        after_edges(2, Period / 4);
        drive_pd(1'b0);
        at_phase(1, Period / 2);
        after_edges(3, Period - Skew);
        force_settled(1'b1);
        at_phase(8, Period / 2);
        drive_pd(1'b1);
        release_settled();

        after_edges(2, Period / 2);
        case_name = "bsettled just after an edge";
        force_settled(1'b0);
        after_edges(2, Period / 4);
        drive_pd(1'b0);
        at_phase(1, Period / 2);
        after_edges(3, Skew);
        force_settled(1'b1);
        at_phase(8, Period / 2);
        drive_pd(1'b1);
        release_settled();

        after_edges(2, Period / 2);
        case_name = "bsettled never high";
        force_settled(1'b0);
        after_edges(2, Period / 4);
        drive_pd(1'b0);
        at_phase(1, Period / 2);
        after_edges(Cycles + 44, Period / 2);
        check(ready === 1'b0 && sample === 1'b1 && emit === 1'b0,
              $sformatf("READY %b, SAMPLE %b, EMIT %b after %0d cycles with bsettled low", ready, sample,
                        emit, held));
        drive_pd(1'b1);
        release_settled();

        after_edges(2, Period / 2);
        case_name = "bsettled toggling after READY";
        drive_pd(1'b0);
        at_phase(Cycles - 2, Period / 2);
        force_settled(1'b0);
        at_phase(Cycles + 1, Period / 3);
        force_settled(1'b1);
        wait_clear(Period / 5);
        force_settled(1'b0);
        at_phase(2 * Cycles + 1, Period / 2);
        force_settled(1'b1);
        at_phase(2 * Cycles + 8, Period / 2);
        drive_pd(1'b1);
        release_settled();

        case_name = "end";
        after_edges(4, Period / 2);
        close_window();
        check(longest_periods >= 3,
              $sformatf("%0d whole autozero periods in one run, expected at least 3", longest_periods));
        check(phase_toggles > 0 && phase_restarts > 0,
              $sformatf("SETTLE_PHASE toggled at %0d edges, %0d of them after READY fell with PD low",
                        phase_toggles, phase_restarts));
        $display("SETTLE_PHASE toggled at %0d edges, %0d after a bias loss dropped READY", phase_toggles,
                 phase_restarts);
        check(ready_samples > 0 && window_ends > 0,
              $sformatf("OUT checked at %0d edges with READY high and %0d window ends",
                        ready_samples, window_ends));

        $display("OUT within %0.3f mV of VREF at %0d edges with READY high", ready_error_worst * 1e3,
                 ready_samples);
        $display("OUT within %0.3f uV of VREF + offset at %0d window ends", window_error_worst * 1e6,
                 window_ends);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
