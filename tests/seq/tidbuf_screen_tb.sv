// Settling screen testbench

`timescale 1ns / 1ps

module tidbuf_screen_tb;

    import tidbuf_model_corners::*;

    localparam real PI = 3.141592653589793;
    localparam realtime HALF_PERIOD = 50ns;
    localparam int STROBE_EDGE = 40;
    localparam int LAST_EDGE = 49;
    localparam realtime EARLIEST_STROBE = 4000ns;
    localparam realtime LATEST_STROBE = 4100ns;
    localparam realtime STROBE_WIDTH = 100ns;
    localparam realtime RESOLVE_TIME = 30ns;
    localparam realtime SETTLE_TIME = 30us;
    localparam realtime LATE_CLOCK = 8us;
    localparam int SLOW_LOW_EDGES = 150;
    localparam real VREF_LEVEL = 0.15;
    localparam real VTEST_LEVEL = 0.35;
    localparam real MARGIN = 0.010;

    // A unity-gain loop closes at A0 times the dominant pole, so this pole gives the slow
    // part a closed-loop time constant of 3 us, whatever gain the corner table holds.
    localparam real SLOW_POLE_HZ = 1.0 / (2.0 * PI * 3.0e-6 * 10.0 ** (corner_gain_db("tt") / 20.0));

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic test = 1'b0;
    logic strobe, pass, done;
    logic decision;

    real vref_in = 0.0;
    real vtest = 0.0;
    real vth = 0.0;
    real settled_vout, slow_vout;
    real settled_level, slow_level;

    bit      slow_selected = 1'b0;
    bit      clock_running = 1'b0;
    bit      reset_applied = 1'b0;
    logic    latch_q = 1'b1;
    logic    verdict_at_strobe;
    real     vout_at_strobe;
    int      edge_number = -1;
    int      passed = 0;
    int      failed = 0;
    int      unknown_outputs = 0;
    int      known_misses = 0;

    int      strobe_pulses;
    int      strobe_first_edge;
    int      strobe_last_edge;
    int      done_edge;
    logic    pass_at_done;
    bit      pass_moved;
    bit      done_dropped;
    realtime test_rise_time;
    realtime strobe_rise_time;
    realtime strobe_fall_time;

    tidbuf_seq dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .test     (test),
        .decision (decision),
        .strobe   (strobe),
        .pass     (pass),
        .done     (done)
    );

    tidbuf_model #(.CORNER("tt")) settled_part (
        .VREF_IN (vref_in),
        .VTEST   (vtest),
        .TEST    (test),
        .VOUT    (settled_vout)
    );

    tidbuf_model #(.CORNER("tt"), .POLE_HZ(SLOW_POLE_HZ)) slow_part (
        .VREF_IN (vref_in),
        .VTEST   (vtest),
        .TEST    (test),
        .VOUT    (slow_vout)
    );

    // Run the tester clock
    always begin
        #(HALF_PERIOD);
        clk = clock_running ? ~clk : 1'b0;
    end

    // Number the edges from the first one that samples TEST high
    always @(posedge clk or negedge test or negedge rst_n) begin
        if (!test || !rst_n)
            edge_number <= -1;
        else
            edge_number <= edge_number + 1;
    end

    // Compare at the strobe and hold the decision
    // The latch powers up on PASS, the worst case, until TEST low clears it.
    always @(posedge strobe) begin
        strobe_pulses++;
        strobe_rise_time = $realtime;
        vout_at_strobe = slow_selected ? slow_vout : settled_vout;
        verdict_at_strobe = vout_at_strobe > vth;
        #(RESOLVE_TIME);
        if (test)
            latch_q = verdict_at_strobe;
    end

    always @(negedge test)
        latch_q = 1'b0;

    assign decision = test & latch_q;

    always @(negedge strobe)
        strobe_fall_time = $realtime;

    `include "tidbuf_seq_monitor.svh"

    task automatic clear_records();
        strobe_pulses = 0;
        strobe_first_edge = -1;
        strobe_last_edge = -1;
        done_edge = -1;
        pass_at_done = 1'bx;
        pass_moved = 1'b0;
        done_dropped = 1'b0;
        strobe_rise_time = 0;
        strobe_fall_time = 0;
        verdict_at_strobe = 1'bx;
    endtask

    // Put a part on the comparator with VTH offset from its own settled level
    task automatic select_part(input bit slow, input real offset);
        slow_selected = slow;
        vth = (slow ? slow_level : settled_level) + offset;
    endtask

    // Raise TEST between edges
    task automatic raise_test();
        clear_records();
        #20ns;
        test = 1'b1;
        test_rise_time = $realtime;
    endtask

    task automatic lower_test();
        #20ns;
        test = 1'b0;
        #1ns;
    endtask

    // Run a screen to its last edge and check strobe, DONE and PASS
    task automatic finish_screen(input string name, input logic expect_pass);
        realtime delay;
        int edges;
        edges = 0;
        while (edge_number < LAST_EDGE && edges < 2 * LAST_EDGE) begin
            @(posedge clk);
            edges++;
        end
        #10ns;
        delay = strobe_rise_time - test_rise_time;
        $display("  %s: VOUT %.1f mV from VTH at the strobe", name, 1000.0 * (vout_at_strobe - vth));
        check($sformatf("%s: one strobe pulse (%0d)", name, strobe_pulses), strobe_pulses == 1);
        check($sformatf("%s: strobe high at edge %0d only (%0d to %0d)", name, STROBE_EDGE,
                        strobe_first_edge, strobe_last_edge),
              strobe_first_edge == STROBE_EDGE && strobe_last_edge == STROBE_EDGE);
        check($sformatf("%s: strobe %.1f ns after TEST, %.1f ns wide", name, delay,
                        strobe_fall_time - strobe_rise_time),
              delay >= EARLIEST_STROBE && delay <= LATEST_STROBE
              && strobe_fall_time - strobe_rise_time == STROBE_WIDTH);
        check($sformatf("%s: DONE from edge %0d (%0d)", name, STROBE_EDGE + 1, done_edge),
              done_edge == STROBE_EDGE + 1 && done === 1'b1 && !done_dropped);
        check($sformatf("%s: PASS %b held while TEST is high (%b, now %b)", name, expect_pass,
                        pass_at_done, pass),
              pass_at_done === expect_pass && pass === expect_pass && !pass_moved);
    endtask

    // Screen a part on a running, armed clock
    task automatic screen(input string name, input bit slow, input real offset, input logic expect_pass);
        select_part(slow, offset);
        raise_test();
        finish_screen(name, expect_pass);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("Settling screen testbench, model corner tt, slow part pole %.4g Hz", SLOW_POLE_HZ);

        // Drive the tester after time 0, because the model's input select waits for an event
        #1ns;
        vref_in = VREF_LEVEL;
        vtest = VTEST_LEVEL;
        test = 1'b1;

        // Take the settled levels as the tester does, with TEST high and the sequencer idle
        $display("settled levels after %.0f ns with TEST high", SETTLE_TIME);
        #(SETTLE_TIME);
        settled_level = settled_vout;
        slow_level = slow_vout;
        check($sformatf("settled part at %.2f mV, within 20 mV of VTEST", 1000.0 * settled_level),
              settled_level > VTEST_LEVEL - 0.020 && settled_level < VTEST_LEVEL + 0.020);
        check($sformatf("slow part at %.2f mV, within 1 mV of the settled part", 1000.0 * slow_level),
              slow_level > settled_level - 0.001 && slow_level < settled_level + 0.001);

        // No logic on CLK can tell a register that powered up armed from an armed one, so this case
        // stays a known miss. The tester must pulse RST_N after power-up to close it.
        $display("arm register powered up set, RST_N never pulsed, slow part, clock started late");
        test = 1'b0;
        force dut.arm = 2'b11;
        #1ns;
        release dut.arm;
        repeat (SLOW_LOW_EDGES) #(2 * HALF_PERIOD);
        select_part(1'b1, -MARGIN);
        raise_test();
        #(LATE_CLOCK);
        start_clock();
        while (edge_number < LAST_EDGE)
            @(posedge clk);
        #10ns;
        check($sformatf("unreset arm: one strobe pulse (%0d)", strobe_pulses), strobe_pulses == 1);
        check_known_miss($sformatf("unreset arm: slow part strobed %.1f ns after TEST, PASS low (%b)",
                                   strobe_rise_time - test_rise_time, pass),
                         pass === 1'b0);
        stop_clock();
        lower_test();

        $display("tester reset");
        rst_n = 1'b0;
        #1ns;
        reset_applied = 1'b1;
        check_idle("RST_N low");
        #100ns;
        rst_n = 1'b1;
        #100ns;
        check_idle("RST_N released with TEST low");

        $display("settled part, VTH 10 mV below");
        start_clock();
        wait_edges(2);
        select_part(1'b0, -MARGIN);
        raise_test();
        #1ns;
        check_idle("TEST just raised");
        finish_screen("settled part", 1'b1);
        lower_test();
        check_idle("TEST lowered");

        $display("settled part, VTH 10 mV above");
        wait_edges(10);
        screen("VTH above", 1'b0, MARGIN, 1'b0);
        lower_test();

        $display("back-to-back screens of the settled part");
        wait_edges(10);
        screen("after a failing screen", 1'b0, -MARGIN, 1'b1);
        lower_test();
        wait_edges(10);
        screen("second settled screen", 1'b0, -MARGIN, 1'b1);
        lower_test();

        $display("slow part, 3 us time constant");
        wait_edges(SLOW_LOW_EDGES);
        screen("slow part", 1'b1, -MARGIN, 1'b0);
        check($sformatf("slow part: comparator read FAIL (%b)", verdict_at_strobe), verdict_at_strobe === 1'b0);
        lower_test();

        $display("clock stopped while TEST is low");
        wait_edges(10);
        screen("before the stop", 1'b0, -MARGIN, 1'b1);
        stop_clock();
        lower_test();
        check_idle("TEST lowered with the clock stopped");
        #1us;
        check_idle("clock stopped for 1 us");
        start_clock();
        wait_edges(2);
        select_part(1'b0, MARGIN);
        raise_test();
        #1ns;
        check($sformatf("next screen: PASS and DONE low at TEST rise (%b %b)", pass, done),
              pass === 1'b0 && done === 1'b0);
        finish_screen("after the stop, VTH above", 1'b0);

        // Stop the clock before TEST falls, so that no edge arms this screen
        $display("slow part, clock started after TEST rises");
        stop_clock();
        lower_test();
        repeat (SLOW_LOW_EDGES) #(2 * HALF_PERIOD);
        select_part(1'b1, -MARGIN);
        raise_test();
        #(LATE_CLOCK);
        start_clock();
        test_rise_time = $realtime;
        finish_screen("clock started late", 1'b0);
        check($sformatf("clock started late: comparator read PASS (%b)", verdict_at_strobe),
              verdict_at_strobe === 1'b1);
        lower_test();

        $display("RST_N released while TEST is high");
        wait_edges(10);
        rst_n = 1'b0;
        select_part(1'b0, -MARGIN);
        raise_test();
        wait_edges(2);
        rst_n = 1'b1;
        test_rise_time = $realtime;
        finish_screen("released with TEST high", 1'b0);
        check($sformatf("released with TEST high: comparator read PASS (%b)", verdict_at_strobe),
              verdict_at_strobe === 1'b1);
        lower_test();

        $display("tester procedure after the unarmed screens");
        wait_edges(2);
        screen("armed again", 1'b0, -MARGIN, 1'b1);
        lower_test();

        wait_edges(3);
        check($sformatf("no unknown output after reset (%0d)", unknown_outputs), unknown_outputs == 0);

        $display("checks = %0d", passed + failed);
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("known_misses = %0d", known_misses);
        $display("%0d passed, %0d failed", passed, failed);
        $display("known misses, counted apart from the failures: %0d", known_misses);
        $finish;
    end

endmodule
