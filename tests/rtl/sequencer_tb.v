`timescale 1ns / 1ps

// ORDER MONITOR
// Counts, over the whole run, enables raised before the bias has been up for WAIT clock
// periods and bias drops with an enable still on outside reset.
module sequencer_order #(
    parameter WAIT = 1
) (
    input wire       rst_n,
    input wire       bias_en,
    input wire [2:0] slice_en,
    input wire [1:0] lg
);
    integer   early = 0;
    integer   late = 0;
    realtime  bias_rose = 0.0;
    reg [4:0] before = 5'b0;

    always @(posedge bias_en)
        bias_rose = $realtime;

    always @(slice_en or lg) begin
        if (({slice_en, lg} & ~before) != 5'b0
            && (bias_en !== 1'b1 || $realtime - bias_rose < WAIT * 31.25 - 0.01))
            early = early + 1;
        before = {slice_en, lg};
    end

    always @(negedge bias_en)
        if (rst_n && {slice_en, lg} != 5'b0)
            late = late + 1;
endmodule

module sequencer_tb;
    reg       clk = 1'b0;
    reg       rst_n = 1'b0;
    reg       wake = 1'b0;
    reg [1:0] mode = 2'd0;

    always #15.625 clk = ~clk;

    // TWO INSTANCES ON THE SAME INPUTS
    wire       bias_1, ready_1, bias_3, ready_3;
    wire [2:0] slices_1, slices_3;
    wire [1:0] lg_1, lg_3;

    sequencer dut_1 (
        .clk(clk), .rst_n(rst_n), .wake(wake), .mode(mode),
        .bias_en(bias_1), .slice_en(slices_1), .lg(lg_1), .ready(ready_1)
    );

    sequencer #(.BIAS_WAIT(3)) dut_3 (
        .clk(clk), .rst_n(rst_n), .wake(wake), .mode(mode),
        .bias_en(bias_3), .slice_en(slices_3), .lg(lg_3), .ready(ready_3)
    );

    sequencer_order order_1 (.rst_n(rst_n), .bias_en(bias_1), .slice_en(slices_1), .lg(lg_1));
    sequencer_order #(.WAIT(3)) order_3 (.rst_n(rst_n), .bias_en(bias_3), .slice_en(slices_3), .lg(lg_3));

    // the instance under test
    reg        wait3 = 1'b0;
    integer    waits = 1;
    wire       bias_en  = wait3 ? bias_3 : bias_1;
    wire [2:0] slice_en = wait3 ? slices_3 : slices_1;
    wire [1:0] lg       = wait3 ? lg_3 : lg_1;
    wire       ready    = wait3 ? ready_3 : ready_1;

    // CASE RECORD
    reg [8*40:1]  name;
    reg [8*200:1] why;
    reg [8*40:1]  step;
    reg           failed;
    integer       edges;
    integer       changes = 0;                  // output events of the instance under test
    integer       bias_falls = 0;
    realtime      wake_time;
    realtime      slices_rose = 0.0;

    always @(bias_en or slice_en or lg or ready)
        changes = changes + 1;

    always @(negedge bias_en)
        bias_falls = bias_falls + 1;

    always @(posedge (|slice_en))
        slices_rose = $realtime;

    task start(input [8*40:1] case_name);
        begin
            name = case_name;
            failed = 1'b0;
            why = "";
        end
    endtask

    task fail(input [8*200:1] reason);
        if (!failed) begin
            failed = 1'b1;
            why = reason;
        end
    endtask

    task report;
        if (failed)
            $display("FAIL sequencer.%0s: %0s", name, why);
        else
            $display("PASS sequencer.%0s", name);
    endtask

    task use_instance(input integer bias_wait);
        begin
            wait3 = bias_wait == 3;
            waits = bias_wait;
        end
    endtask

    // one clock edge, 1 ps after it
    task tick;
        begin
            @(posedge clk);
            #0.001;
            edges = edges + 1;
            $sformat(step, "edge %0d", edges);
        end
    endtask

    // MODE TABLE
    function [4:0] enables_of(input [1:0] m);
        case (m)
            2'd0:    enables_of = {3'b111, 2'b00};
            2'd1:    enables_of = {3'b011, 2'b10};
            default: enables_of = {3'b001, 2'b01};
        endcase
    endfunction

    // CHECKS
    task check(input bias, input [4:0] enables, input up);
        reg [8*200:1] text;
        begin
            if (bias_en !== bias || {slice_en, lg} !== enables || ready !== up) begin
                $sformat(text, "%0s: bias_en %b slice_en %b lg %b ready %b, not %b %b %b %b",
                    step, bias_en, slice_en, lg, ready, bias, enables[4:2], enables[1:0], up);
                fail(text);
            end
        end
    endtask

    task expect_off;
        check(1'b0, 5'b0, 1'b0);
    endtask

    task expect_bias_only;
        check(1'b1, 5'b0, 1'b0);
    endtask

    task expect_mode(input [1:0] m);
        check(1'b1, enables_of(m), 1'b1);
    endtask

    task expect_quiet(input integer cycles);
        reg [8*200:1] text;
        begin
            changes = 0;
            repeat (cycles) begin
                tick;
                expect_off;
            end
            if (changes != 0) begin
                $sformat(text, "%0d output events in %0d quiet cycles", changes, cycles);
                fail(text);
            end
        end
    endtask

    // SEQUENCES
    // Each ends 1 ps after a clock edge. Both instances are in power-down after this.
    task power_down;
        begin
            wake = 1'b0;
            repeat (12) tick;
            step = "power-down";
            expect_off;
        end
    endtask

    // From power-down, wake in mode M 1 ps after an edge, and check every edge up to the
    // one that turns the slices on.
    task wake_into(input [1:0] m);
        integer k;
        reg [8*200:1] text;
        begin
            mode = m;
            tick;
            wake = 1'b1;
            wake_time = $realtime;
            edges = 0;
            for (k = 1; k <= waits + 1; k = k + 1) begin
                tick;
                expect_bias_only;
            end
            tick;
            expect_mode(m);
            if (slices_rose - wake_time < (waits + 2) * 31.25 - 0.0015
                || slices_rose - wake_time > (waits + 2) * 31.25) begin
                $sformat(text, "slices on %0.3f ns after wake", slices_rose - wake_time);
                fail(text);
            end
        end
    endtask

    // Awake in mode M: drop wake 1 ps after an edge, raise it again 1 ps after edge LOW
    // (never when LOW is 0), and check every edge until the slices are back or the bias
    // is off.
    task shutdown(input [1:0] m, input integer low);
        integer k, last;
        reg [8*200:1] text;
        begin
            wake = 1'b0;
            edges = 0;
            bias_falls = 0;
            last = low > 0 ? low + 2 + waits : 3 + waits;
            for (k = 1; k <= last; k = k + 1) begin
                tick;
                if (k == low)
                    wake = 1'b1;
                if (k <= 2)
                    expect_mode(m);
                else if (k < last)
                    expect_bias_only;
                else if (low > 0)
                    expect_mode(m);
                else
                    expect_off;
            end
            if (low > 0 && bias_falls != 0) begin
                $sformat(text, "bias_en fell %0d times", bias_falls);
                fail(text);
            end
        end
    endtask

    // Awake in mode FROM, change to TO 1 ps after an edge: one edge with the union of
    // both sets, then the new set, and ready low from the change until the new set.
    task change_mode(input [8*8:1] prefix, input [1:0] from, input [1:0] to);
        reg [8*40:1] case_name;
        reg [4:0] old_set, new_set;
        begin
            $sformat(case_name, "%0smode_%0d_to_%0d", prefix, from, to);
            start(case_name);
            old_set = enables_of(from);
            new_set = enables_of(to);
            edges = 0;
            step = "before the change";
            expect_mode(from);
            changes = 0;
            mode = to;
            #1;
            step = "1 ns after the change";
            check(1'b1, old_set, old_set == new_set);
            tick;
            if (old_set == new_set) begin
                expect_mode(to);
                tick;
                expect_mode(to);
                if (changes != 0)
                    fail("outputs moved for a mode with the same set");
            end else begin
                check(1'b1, old_set | new_set, 1'b0);
                tick;
                expect_mode(to);
            end
            tick;
            expect_mode(to);
            report;
        end
    endtask

    // CASES
    initial begin
        edges = 0;
        step = "reset";
        #40;
        rst_n = 1'b1;
        tick;
        power_down;

        // a wake pulse between two edges
        start("short_pulse");
        tick;
        edges = 0;
        #5 wake = 1'b1;
        #10 step = "during the pulse";
        expect_bias_only;
        #10 wake = 1'b0;
        #1 step = "after the pulse";
        expect_off;
        expect_quiet(8);
        report;

        // a pulse of 4 ns across an edge is sampled, so a whole sequence runs
        start("short_pulse_on_edge");
        tick;
        #29.249 wake = 1'b1;
        #4 wake = 1'b0;
        edges = 1;
        tick;
        expect_bias_only;
        tick;
        expect_mode(2'd0);
        tick;
        expect_bias_only;
        tick;
        expect_off;
        expect_quiet(6);
        report;

        // wake latency in every mode
        start("wake_hg");
        wake_into(2'd0);
        $display("sequencer.wake_hg: BIAS_WAIT 1, slices on at edge %0d after wake, %0.3f ns",
            edges, slices_rose - wake_time);
        report;

        start("table_hg");
        repeat (3) begin
            tick;
            check(1'b1, {3'b111, 2'b00}, 1'b1);
        end
        report;
        power_down;

        start("wake_lg1");
        wake_into(2'd1);
        report;

        start("table_lg1");
        repeat (3) begin
            tick;
            check(1'b1, {3'b011, 2'b10}, 1'b1);
        end
        report;
        power_down;

        start("wake_lg2");
        wake_into(2'd2);
        report;

        start("table_lg2");
        repeat (3) begin
            tick;
            check(1'b1, {3'b001, 2'b01}, 1'b1);
        end
        report;
        power_down;

        start("wake_mode3");
        wake_into(2'd3);
        report;

        start("table_mode3");
        repeat (3) begin
            tick;
            check(1'b1, {3'b001, 2'b01}, 1'b1);
        end
        report;

        // every ordered pair of modes, each change from where the last one left off
        change_mode("", 2'd3, 2'd0);
        change_mode("", 2'd0, 2'd1);
        change_mode("", 2'd1, 2'd2);
        change_mode("", 2'd2, 2'd3);
        change_mode("", 2'd3, 2'd1);
        change_mode("", 2'd1, 2'd0);
        change_mode("", 2'd0, 2'd2);
        change_mode("", 2'd2, 2'd1);
        change_mode("", 2'd1, 2'd3);
        change_mode("", 2'd3, 2'd2);
        change_mode("", 2'd2, 2'd0);
        change_mode("", 2'd0, 2'd3);

        // a second change in the cycle of overlap adds to it before anything is dropped
        start("mode_change_in_overlap");
        edges = 0;
        mode = 2'd0;
        tick;
        check(1'b1, {3'b111, 2'b01}, 1'b0);
        mode = 2'd1;
        tick;
        check(1'b1, {3'b111, 2'b11}, 1'b0);
        tick;
        expect_mode(2'd1);
        report;

        // shutdown from LG1, so that lg goes off with the slices
        start("shutdown_order");
        mode = 2'd1;
        repeat (3) tick;
        step = "settled in LG1";
        expect_mode(2'd1);
        shutdown(2'd1, 0);
        expect_quiet(4);
        report;

        start("wake_during_shutdown");
        wake_into(2'd0);
        shutdown(2'd0, 1);
        report;
        power_down;

        start("wake_at_shutdown_end");
        wake_into(2'd2);
        shutdown(2'd2, 2);
        report;
        power_down;

        // RESET
        start("reset_mid_wake");
        mode = 2'd0;
        tick;
        wake = 1'b1;
        edges = 0;
        tick;
        tick;
        expect_bias_only;
        #10 rst_n = 1'b0;
        #0.001 step = "at reset";
        expect_off;
        tick;
        tick;
        expect_off;
        #10 rst_n = 1'b1;
        #0.001 step = "at release";
        expect_bias_only;
        edges = 0;
        tick;
        tick;
        expect_bias_only;
        tick;
        expect_mode(2'd0);
        report;

        start("reset_awake");
        step = "before reset";
        expect_mode(2'd0);
        #10 rst_n = 1'b0;
        #0.001 step = "at reset";
        expect_off;
        wake = 1'b0;
        edges = 0;
        tick;
        expect_off;
        #10 rst_n = 1'b1;
        expect_quiet(6);
        report;

        // BIAS_WAIT 3
        use_instance(3);
        power_down;

        start("wait3_wake");
        wake_into(2'd0);
        $display("sequencer.wait3_wake: BIAS_WAIT 3, slices on at edge %0d after wake, %0.3f ns",
            edges, slices_rose - wake_time);
        report;

        change_mode("wait3_", 2'd0, 2'd2);
        change_mode("wait3_", 2'd2, 2'd0);

        start("wait3_shutdown");
        shutdown(2'd0, 0);
        expect_quiet(4);
        report;

        start("wait3_wake_during_shutdown");
        wake_into(2'd1);
        shutdown(2'd1, 2);
        report;

        start("wait3_wake_at_shutdown_end");
        shutdown(2'd1, 4);
        report;
        power_down;

        // wake lost two cycles in, while the bias waits
        start("wait3_wake_lost");
        mode = 2'd0;
        tick;
        wake = 1'b1;
        edges = 0;
        tick;
        expect_bias_only;
        tick;
        wake = 1'b0;
        expect_bias_only;
        tick;
        expect_bias_only;
        tick;
        expect_bias_only;
        tick;
        expect_off;
        expect_quiet(6);
        report;

        start("reset_mid_shutdown");
        wake_into(2'd0);
        wake = 1'b0;
        edges = 0;
        repeat (4) tick;
        expect_bias_only;
        #10 rst_n = 1'b0;
        #0.001 step = "at reset";
        expect_off;
        #10 rst_n = 1'b1;
        expect_quiet(8);
        report;

        // ORDER OVER THE RUN
        start("order_bias_first");
        if (order_1.early != 0 || order_3.early != 0) begin
            $sformat(why, "enables raised before a full bias wait %0d times (BIAS_WAIT 1), %0d times (BIAS_WAIT 3)",
                order_1.early, order_3.early);
            failed = 1'b1;
        end
        report;

        start("order_slices_off_first");
        if (order_1.late != 0 || order_3.late != 0) begin
            $sformat(why, "bias_en fell with enables on %0d times (BIAS_WAIT 1), %0d times (BIAS_WAIT 3)",
                order_1.late, order_3.late);
            failed = 1'b1;
        end
        report;

        $display("END");
        $finish;
    end

    // a hung run ends without END
    initial begin
        #200000;
        $display("FAIL sequencer.watchdog: the run passed 200 us");
        $finish;
    end

endmodule
