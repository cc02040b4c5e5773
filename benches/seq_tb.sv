// -----------------------------------------------------------------------------
// seq_tb.sv  Self-checking testbench of the sequencer in the model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module seq_tb;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam real HALF      = 5000.0;     // ns, CLK half period
    localparam real RSHUNT    = 10.0;       // ohm
    localparam int  CODE      = 59;
    localparam real TOLERANCE = 50.0e-6;    // V, settled reading
    localparam real EPSILON   = 0.002;      // ns, timing comparisons
    localparam real HOLD      = 1.0e-6;     // V, reading held with CLK stopped
    localparam int  STOPPED   = 6;          // samples, one a period, with CLK stopped

    // -------------------------------------------------------------------------
    // Model
    // -------------------------------------------------------------------------

    real        ishunt = 0.0;
    real        kelv   = 0.0;
    real        out;
    logic       clk;
    logic       rst_n;
    logic [6:0] trim   = CODE;

    apatite_model dut (
        .ISHUNT(ishunt), .KELV(kelv), .CLK(clk), .RST_N(rst_n), .TRIM(trim), .OUT(out)
    );

    // -------------------------------------------------------------------------
    // Table of the half periods
    // -------------------------------------------------------------------------

    // outputs in the order S1A S1B S2A S2B D1 D2
    function automatic logic [1:0] state_of(input int half);
        case (half)
            0:       return 2'b00;
            1:       return 2'b01;
            2:       return 2'b11;
            default: return 2'b10;
        endcase
    endfunction

    function automatic logic [5:0] outputs_of(input int half);
        case (half)
            0:       return 6'b100001;
            1:       return 6'b010001;
            2:       return 6'b001010;
            default: return 6'b000110;
        endcase
    endfunction

    // A rising edge loads b1 from b0 and a falling edge loads b0 from ~b1.
    function automatic int after_rise(input int half);
        case (half)
            1, 2:    return 2;
            default: return 0;
        endcase
    endfunction

    function automatic int after_fall(input int half);
        case (half)
            0, 1:    return 1;
            default: return 3;
        endcase
    endfunction

    `include "seq_names.svh"

    function automatic real gain(input int code);
        return 17.2 * (23.8 / 17.2) ** (code / 127.0);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // -------------------------------------------------------------------------
    // Counts
    // -------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check_at(input bit pass, input real when, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %0.3f ns: %s", when, what);
        end
    endtask

    task automatic check(input bit pass, input string what);
        check_at(pass, $realtime, what);
    endtask

    // -------------------------------------------------------------------------
    // Probes
    // -------------------------------------------------------------------------

    function automatic logic [1:0] state();
        return {dut.seq.b1, dut.seq.b0};
    endfunction

    function automatic logic [5:0] outputs();
        return {dut.S1A, dut.S1B, dut.S2A, dut.S2B, dut.D1, dut.D2};
    endfunction

    function automatic logic [5:0] switches();
        return {dut.SW_S1A, dut.SW_S1B, dut.SW_S2A, dut.SW_S2B, dut.SW_D1, dut.SW_D2};
    endfunction

    // -------------------------------------------------------------------------
    // Clock, reset and the expected half period
    // -------------------------------------------------------------------------

    int  expected    = 0;       // H0 to H3
    real last_edge   = 0.0;
    real disturbed   = 0.0;     // last reset change, clock stop or restart
    bit  reading_due = 0;
    real reading     = 0.0;

    // pair history since it last drove VF: window number times 2, plus 1 for P1
    int  taken   [0:1] = '{0, 0};
    int  entry   [0:1][0:3];
    bit  spoiled [0:1] = '{1, 1};

    task automatic wait_until(input real at);
        if (at > $realtime) #(at - $realtime);
    endtask

    task automatic disturb();
        disturbed  = $realtime;
        spoiled[0] = 1;
        spoiled[1] = 1;
    endtask

    task automatic clock_edge();
        judge_rules();
        clk       = ~clk;
        last_edge = $realtime;
        if (!rst_n)   expected = 0;
        else if (clk) expected = after_rise(expected);
        else          expected = after_fall(expected);
    endtask

    function automatic int next_half();
        if (!rst_n) return 0;
        return clk ? after_fall(expected) : after_rise(expected);
    endfunction

    task automatic check_half();
        logic [5:0] want, seen, closed;
        want   = outputs_of(expected);
        seen   = outputs();
        closed = switches();
        check(state() === state_of(expected),
              $sformatf("state %b in H%0d, expected %b", state(), expected, state_of(expected)));
        for (int k = 0; k < 6; k++) begin
            check(seen[5-k] === want[5-k],
                  $sformatf("%s is %b in H%0d, expected %b", name_of(k), seen[5-k], expected, want[5-k]));
            check(closed[5-k] === want[5-k],
                  $sformatf("SW_%s is %b in H%0d, expected %b", name_of(k), closed[5-k], expected, want[5-k]));
        end
        if (reading_due)
            check(magnitude(out - reading) <= TOLERANCE,
                  $sformatf("OUT reads %0.6f V in H%0d, expected %0.6f V", out, expected, reading));
    endtask

    task automatic assert_reset();
        logic [5:0] want, seen, closed;
        disturb();
        rst_n    = 1'b0;
        expected = 0;
        #0.001;
        want   = outputs_of(0);
        seen   = outputs();
        closed = switches();
        check(state() === 2'b00, $sformatf("state %b 1 ps after reset, expected 00", state()));
        for (int k = 0; k < 6; k++) begin
            check(seen[5-k] === want[5-k],
                  $sformatf("%s is %b 1 ps after reset, expected %b", name_of(k), seen[5-k], want[5-k]));
            if (!want[5-k])
                check(closed[5-k] === 1'b0,
                      $sformatf("SW_%s still closed 1 ps after reset", name_of(k)));
        end
    endtask

    task automatic release_reset();
        disturb();
        rst_n = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Half periods and cases
    // -------------------------------------------------------------------------

    localparam int NOTHING = 0, ASSERT = 1, RELEASE = 2;

    task automatic act(input int action);
        case (action)
            ASSERT:  assert_reset();
            RELEASE: release_reset();
            default: ;
        endcase
    endtask

    // One half period from its edge, checked at its middle, with an optional
    // reset change at offset ns after the edge.
    task automatic run_half(input int action = NOTHING, input real offset = 0.0);
        clock_edge();
        if (action != NOTHING && offset < 0.5 * HALF) begin
            wait_until(last_edge + offset);
            act(action);
        end
        wait_until(last_edge + 0.5 * HALF);
        check_half();
        if (action != NOTHING && offset >= 0.5 * HALF) begin
            wait_until(last_edge + offset);
            act(action);
        end
        wait_until(last_edge + HALF);
    endtask

    task automatic run_periods(input int count);
        repeat (2 * count) run_half();
    endtask

    // Runs whole half periods until the next edge starts the target.
    task automatic reach(input int target);
        for (int k = 0; k < 8 && next_half() != target; k++) run_half();
        check(next_half() == target, $sformatf("H%0d not reached in four periods", target));
    endtask

    // Reset asserted offset ns into the target half period, held over three
    // edges and released in the middle of a half period with CLK at level.
    task automatic reset_case(input int target, input real offset, input logic level);
        reach(target);
        run_half(ASSERT, offset);
        repeat (3) run_half();
        if (clk == level) run_half();
        run_half(RELEASE, 0.7 * HALF);
        run_periods(3);
    endtask

    // CLK stopped after the target half period; the input moves while it is
    // stopped, so a pair that still integrated would move OUT.
    task automatic stop_case(input int target, input real current);
        logic [1:0] held_state;
        logic [5:0] held_outputs, held_switches;
        real        held_out;

        reach(target);
        run_half();
        disturb();
        held_state    = state();
        held_outputs  = outputs();
        held_switches = switches();
        held_out      = out;
        ishunt        = current;

        repeat (STOPPED) begin
            #(2.0 * HALF);
            check(state() === held_state,
                  $sformatf("state %b with CLK stopped in H%0d, held %b", state(), target, held_state));
            check(outputs() === held_outputs,
                  $sformatf("outputs %b with CLK stopped in H%0d, held %b", outputs(), target, held_outputs));
            check(switches() === held_switches,
                  $sformatf("switches %b with CLK stopped in H%0d, held %b", switches(), target, held_switches));
            check(magnitude(out - held_out) <= HOLD,
                  $sformatf("OUT %0.6f V with CLK stopped in H%0d, last reading %0.6f V", out, target, held_out));
        end

        disturb();
        settle(kelv, current);
    endtask

    // Three periods of readings after two periods of settling
    task automatic settle(input real kelvin, input real current);
        run_periods(2);
        reading     = kelvin + gain(CODE) * current * RSHUNT;
        reading_due = 1;
        run_periods(3);
        reading_due = 0;
    endtask

    task automatic settle_case(input real current, input real kelvin);
        ishunt = current;
        kelv   = kelvin;
        run_half(ASSERT, 0.7 * HALF);
        run_half();
        run_half();
        run_half(RELEASE, 0.7 * HALF);
        settle(kelvin, current);
    endtask

    // CLK held one more half period while the chopper timing changes
    task automatic chopper(input real delay, input real gap);
        disturb();
        #(HALF);
        dut.chop_delay = delay;
        dut.chop_gap   = gap;
        disturb();
    endtask

    // -------------------------------------------------------------------------
    // Switch rules, watched at every change and judged once a half period
    // -------------------------------------------------------------------------

    localparam int RULES = 4;

    bit  broken    [0:RULES-1];
    real broken_at [0:RULES-1];

    function automatic string rule_of(input int index);
        case (index)
            0:       return "two integrating switches closed together";
            1:       return "SW_D1 and SW_D2 closed together";
            2:       return "a pair integrates while it drives VF";
            default: return "P1 and P2 high together";
        endcase
    endfunction

    task automatic watch_rule(input int index, input bit holds);
        if (!holds && !broken[index]) begin
            broken[index]    = 1;
            broken_at[index] = $realtime;
        end
    endtask

    task automatic judge_rules();
        for (int k = 0; k < RULES; k++) begin
            check_at(!broken[k], broken_at[k], rule_of(k));
            broken[k] = 0;
        end
    endtask

    always @(dut.SW_S1A or dut.SW_S1B or dut.SW_S2A or dut.SW_S2B or
             dut.SW_D1 or dut.SW_D2 or dut.P1 or dut.P2) begin
        watch_rule(0, dut.SW_S1A + dut.SW_S1B + dut.SW_S2A + dut.SW_S2B <= 1);
        watch_rule(1, !(dut.SW_D1 && dut.SW_D2));
        watch_rule(2, !(dut.SW_D1 && (dut.SW_S1A || dut.SW_S1B)) && !(dut.SW_D2 && (dut.SW_S2A || dut.SW_S2B)));
        watch_rule(3, !(dut.P1 && dut.P2));
    end

    // -------------------------------------------------------------------------
    // Break before make
    // -------------------------------------------------------------------------

    real last_opening = -1.0;

    always @(negedge dut.SW_S1A or negedge dut.SW_S1B or negedge dut.SW_S2A or
             negedge dut.SW_S2B or negedge dut.SW_D1  or negedge dut.SW_D2)
        last_opening = $realtime;

    task automatic closing(input string name);
        if (last_opening >= 0.0)
            check($realtime - last_opening >= dut.bbm - EPSILON,
                  $sformatf("SW_%s closed %0.3f ns after a switch opened, bbm %0.3f ns",
                            name, $realtime - last_opening, dut.bbm));
    endtask

    always @(posedge dut.SW_S1A) closing("S1A");
    always @(posedge dut.SW_S1B) closing("S1B");
    always @(posedge dut.SW_S2A) closing("S2A");
    always @(posedge dut.SW_S2B) closing("S2B");
    always @(posedge dut.SW_D1)  closing("D1");
    always @(posedge dut.SW_D2)  closing("D2");

    // -------------------------------------------------------------------------
    // Integrating windows against the chopper phases
    // -------------------------------------------------------------------------

    // Windows 0 to 3 are those of S1A, S1B, S2A and S2B. The A windows should
    // see P1 and the B windows P2, each apart from the chopper delay at its start.
    logic [3:0] window_was = 4'b0000;
    logic       p1_was     = 1'b0;
    logic       p2_was     = 1'b1;
    real        watched_at = 0.0;

    real window_start [0:3];
    real p1_high      [0:3];
    real p2_high      [0:3];
    int  own_rises    [0:3];
    int  own_falls    [0:3];
    int  other_rises  [0:3];
    int  other_falls  [0:3];

    function automatic logic phase(input int window, input bit own, input logic p1, input logic p2);
        return ((window % 2 == 0) == own) ? p1 : p2;
    endfunction

    task automatic end_window(input int window);
        string name;
        real   length, own_time;
        int    pair;
        bit    major_p1;

        name     = name_of(window);
        pair     = window / 2;
        length   = $realtime - window_start[window];
        own_time = window % 2 == 0 ? p1_high[window] : p2_high[window];
        major_p1 = p1_high[window] > p2_high[window];

        if (window_start[window] > disturbed) begin
            check(magnitude(length - (HALF - dut.bbm)) <= EPSILON,
                  $sformatf("%s window lasts %0.3f ns, expected %0.3f ns", name, length, HALF - dut.bbm));
            check(own_rises[window] == 1 && own_falls[window] == 0 &&
                  other_rises[window] == 0 && other_falls[window] == 1 &&
                  phase(window, 1, p1_was, p2_was) === 1'b1,
                  $sformatf("%s window holds %0d rises and %0d falls of %s, %0d and %0d of %s",
                            name, own_rises[window], own_falls[window], window % 2 ? "P2" : "P1",
                            other_rises[window], other_falls[window], window % 2 ? "P1" : "P2"));
            check(own_time >= HALF - dut.chop_delay - dut.chop_gap - EPSILON,
                  $sformatf("%s window sees %s for %0.3f ns, %0.3f ns expected apart from the chopper delay",
                            name, window % 2 ? "P2" : "P1", own_time, HALF - dut.chop_delay - dut.chop_gap));
        end
        else
            spoiled[pair] = 1;

        if (taken[pair] < 4) entry[pair][taken[pair]] = 2 * window + major_p1;
        taken[pair]++;
    endtask

    task automatic watch_windows();
        logic [3:0] windows;
        real        span;
        logic       own_was, own_now, other_was, other_now;

        windows = {dut.SW_S2B, dut.SW_S2A, dut.SW_S1B, dut.SW_S1A};
        span    = $realtime - watched_at;

        for (int w = 0; w < 4; w++) begin
            own_was   = phase(w, 1, p1_was, p2_was);
            other_was = phase(w, 0, p1_was, p2_was);
            own_now   = phase(w, 1, dut.P1, dut.P2);
            other_now = phase(w, 0, dut.P1, dut.P2);
            if (window_was[w]) begin
                if (p1_was) p1_high[w] += span;
                if (p2_was) p2_high[w] += span;
            end
            if (window_was[w] && windows[w]) begin
                own_rises[w]   += own_now && !own_was;
                own_falls[w]   += !own_now && own_was;
                other_rises[w] += other_now && !other_was;
                other_falls[w] += !other_now && other_was;
            end
            if (windows[w] && !window_was[w]) begin
                window_start[w] = $realtime;
                p1_high[w]      = 0.0;
                p2_high[w]      = 0.0;
                own_rises[w]    = 0;
                own_falls[w]    = 0;
                other_rises[w]  = 0;
                other_falls[w]  = 0;
            end
            if (!windows[w] && window_was[w]) end_window(w);
        end

        window_was = windows;
        p1_was     = dut.P1;
        p2_was     = dut.P2;
        watched_at = $realtime;
    endtask

    always @(dut.SW_S1A or dut.SW_S1B or dut.SW_S2A or dut.SW_S2B or dut.P1 or dut.P2)
        watch_windows();

    // Each pair must have integrated one P1 half and then one P2 half when it
    // starts to drive VF. Histories that a reset or a clock stop cut are skipped.
    task automatic drive_starts(input int pair);
        if (!spoiled[pair])
            check(taken[pair] == 2 && entry[pair][0] == 4 * pair + 1 && entry[pair][1] == 4 * pair + 2,
                  $sformatf("pair %0d drives VF after %0d windows, not after an A half on P1 and a B half on P2",
                            pair + 1, taken[pair]));
        taken[pair]   = 0;
        spoiled[pair] = 0;
    endtask

    real drive_start [0:1];

    task automatic drive_ends(input int pair);
        real length;
        length = $realtime - drive_start[pair];
        if (drive_start[pair] > disturbed)
            check(magnitude(length - (2.0 * HALF - dut.bbm)) <= EPSILON,
                  $sformatf("SW_D%0d closed for %0.3f ns, expected %0.3f ns", pair + 1, length, 2.0 * HALF - dut.bbm));
    endtask

    always @(posedge dut.SW_D1) begin drive_start[0] = $realtime; drive_starts(0); end
    always @(posedge dut.SW_D2) begin drive_start[1] = $realtime; drive_starts(1); end
    always @(negedge dut.SW_D1) drive_ends(0);
    always @(negedge dut.SW_D2) drive_ends(1);

    // -------------------------------------------------------------------------
    // Sequence of cases
    // -------------------------------------------------------------------------

    initial begin : cases
        // Reset from time 0 with CLK running, released in H0
        clk    = 1'b0;
        rst_n  = 1'b0;
        ishunt = 2.5e-3;
        kelv   = 0.05;
        wait_until(0.5 * HALF);
        check_half();
        wait_until(HALF);
        run_half();
        run_half();
        run_half(RELEASE, 0.7 * HALF);
        settle(kelv, ishunt);
        run_periods(5);

        // Reset in the middle of each half period, released at either CLK level
        for (int half = 0; half < 4; half++) begin
            reset_case(half, 0.7 * HALF, 1'b1);
            reset_case(half, 0.7 * HALF, 1'b0);
        end

        // CLK stopped in each half period, with a new input while it is stopped
        stop_case(0, 1.0e-3);
        stop_case(1, 3.0e-3);
        stop_case(2, 4.0e-3);
        stop_case(3, 2.0e-3);

        // DC readings a few periods after reset
        settle_case(0.25e-3, 0.10);
        settle_case(0.50e-3, 0.05);
        settle_case(2.50e-3, 0.05);
        settle_case(4.50e-3, 0.05);
        settle_case(5.00e-3, 0.00);

        // Ends of the chopper delay and gap
        chopper(15.0, 2.0);
        run_periods(8);
        chopper(15.0, 5.0);
        run_periods(8);
        chopper(40.0, 2.0);
        run_periods(8);
        chopper(40.0, 5.0);
        run_periods(8);

        // Reset 2 ns after each CLK edge, inside the break-before-make time. The
        // outputs that the edge raised then last 2 ns, and no driver may close
        // its switch on such a pulse.
        chopper(25.0, 3.0);
        for (int half = 0; half < 4; half++)
            reset_case(half, 2.0, half % 2);

        judge_rules();
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
