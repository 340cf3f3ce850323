// Sequencer testbench

`timescale 1ns / 1ps

module tidbuf_seq_tb;

    localparam realtime HALF_PERIOD = 50ns;
    localparam int STROBE_EDGE = 40;
    localparam int LAST_EDGE = 49;
    localparam realtime EARLIEST_STROBE = 4000ns;
    localparam realtime LATEST_STROBE = 4100ns;
    localparam realtime SLOW_PART_SETTLE = 4150ns;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic test = 1'b1;
    logic decision = 1'b0;
    logic strobe, pass, done;

    bit      clock_running = 1'b0;
    bit      reset_applied = 1'b0;
    logic    verdict = 1'b0;
    bit      slow_part = 1'b0;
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

    tidbuf_seq dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .test     (test),
        .decision (decision),
        .strobe   (strobe),
        .pass     (pass),
        .done     (done)
    );

    // Second sequencer that powers up with TEST low and never sees a clock
    logic powerup_rst_n = 1'bx;
    logic powerup_test = 1'b0;
    logic powerup_strobe, powerup_pass, powerup_done;

    tidbuf_seq powerup (
        .clk      (1'b0),
        .rst_n    (powerup_rst_n),
        .test     (powerup_test),
        .decision (1'b0),
        .strobe   (powerup_strobe),
        .pass     (powerup_pass),
        .done     (powerup_done)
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

    // Resolve the comparator shortly after the strobe rises
    // A slow part reads PASS only when the strobe comes after it has settled.
    always @(posedge strobe) begin
        strobe_pulses++;
        strobe_rise_time = $realtime;
        #3ns decision = slow_part ? strobe_rise_time - test_rise_time >= SLOW_PART_SETTLE : verdict;
    end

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
    endtask

    // Raise TEST between edges, with the decision held opposite to the coming verdict
    task automatic raise_test(input logic screen_verdict);
        clear_records();
        verdict = screen_verdict;
        decision = ~screen_verdict;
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
        check($sformatf("%s: one strobe pulse (%0d)", name, strobe_pulses), strobe_pulses == 1);
        check($sformatf("%s: strobe high at edge %0d only (%0d to %0d)", name, STROBE_EDGE,
                        strobe_first_edge, strobe_last_edge),
              strobe_first_edge == STROBE_EDGE && strobe_last_edge == STROBE_EDGE);
        check($sformatf("%s: strobe %.1f ns after TEST", name, delay),
              delay >= EARLIEST_STROBE && delay <= LATEST_STROBE);
        check($sformatf("%s: DONE from edge %0d (%0d)", name, STROBE_EDGE + 1, done_edge),
              done_edge == STROBE_EDGE + 1 && done === 1'b1 && !done_dropped);
        check($sformatf("%s: PASS %b held while TEST is high (%b, now %b)", name, expect_pass,
                        pass_at_done, pass),
              pass_at_done === expect_pass && pass === expect_pass && !pass_moved);
    endtask

    // Check the second sequencer and count its unknown outputs
    task automatic check_powerup(input string what);
        logic [2:0] outputs;
        outputs = {powerup_strobe, powerup_pass, powerup_done};
        foreach (outputs[i])
            if (outputs[i] === 1'bx)
                unknown_outputs++;
        check($sformatf("power-up, %s: strobe, PASS and DONE are 0 (%b %b %b)", what,
                        powerup_strobe, powerup_pass, powerup_done),
              powerup_strobe === 1'b0 && powerup_pass === 1'b0 && powerup_done === 1'b0);
    endtask

    // Run the clock with TEST low so that the next screen is armed
    task automatic arm_screen();
        start_clock();
        wait_edges(3);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("Sequencer testbench");

        // Pulse RST_N on the second sequencer, whose TEST has been low since time zero
        $display("power-up with TEST low, reset without a clock");
        #1ns;
        powerup_rst_n = 1'b0;
        #20ns;
        check_powerup("RST_N low");
        powerup_rst_n = 1'b1;
        #100ns;
        check_powerup("RST_N released");

        // No logic on CLK can tell a register that powered up armed from an armed one, so this case
        // stays a known miss. The tester must pulse RST_N after power-up to close it.
        $display("arm register powered up set, RST_N never pulsed, clock started after TEST rises");
        test = 1'b0;
        force dut.arm = 2'b11;
        #1ns;
        release dut.arm;
        #100ns;
        slow_part = 1'b1;
        raise_test(1'b0);
        #200ns;
        start_clock();
        while (edge_number < LAST_EDGE)
            @(posedge clk);
        #10ns;
        check($sformatf("unreset arm: one strobe pulse (%0d)", strobe_pulses), strobe_pulses == 1);
        check_known_miss($sformatf("unreset arm: slow part strobed %.1f ns after TEST, PASS low (%b)",
                                   strobe_rise_time - test_rise_time, pass),
                         pass === 1'b0);
        stop_clock();
        slow_part = 1'b0;

        $display("reset without a clock");
        #20ns;
        rst_n = 1'b0;
        #1ns;
        reset_applied = 1'b1;
        check_idle("RST_N low");
        #20ns;
        test = 1'b0;
        #100ns;
        rst_n = 1'b1;
        #100ns;
        check_idle("RST_N released with TEST low");

        $display("screen with decision 1");
        arm_screen();
        raise_test(1'b1);
        #1ns;
        check_idle("TEST just raised");
        finish_screen("decision 1", 1'b1);
        lower_test();
        check_idle("TEST lowered");

        $display("screen with decision 0");
        wait_edges(3);
        raise_test(1'b0);
        finish_screen("decision 0", 1'b0);
        lower_test();

        $display("slow part on an armed screen");
        wait_edges(3);
        slow_part = 1'b1;
        raise_test(1'b0);
        finish_screen("slow part", 1'b0);
        lower_test();
        slow_part = 1'b0;

        $display("TEST held high for a long screen");
        wait_edges(3);
        raise_test(1'b1);
        finish_screen("long screen", 1'b1);

        // Flip the verdict so that a second strobe would move PASS
        verdict = 1'b0;
        wait_edges(100);
        check($sformatf("long screen: one strobe pulse in %0d edges (%0d)", edge_number + 1, strobe_pulses),
              strobe_pulses == 1);
        check($sformatf("long screen: PASS and DONE still held (%b %b)", pass, done),
              pass === 1'b1 && done === 1'b1 && !pass_moved && !done_dropped);
        lower_test();

        $display("TEST falling mid-count");
        wait_edges(3);
        raise_test(1'b1);
        wait_edges(20);
        lower_test();
        check_idle("TEST lowered mid-count");
        wait_edges(30);
        check($sformatf("aborted screen: no strobe (%0d)", strobe_pulses), strobe_pulses == 0);
        check_idle("after the aborted screen");
        raise_test(1'b1);
        finish_screen("screen after the aborted one", 1'b1);
        lower_test();

        $display("RST_N pulsed mid-count");
        wait_edges(3);
        raise_test(1'b1);
        wait_edges(20);
        rst_n = 1'b0;
        #1ns;
        check_idle("RST_N low mid-count");
        #30ns;
        rst_n = 1'b1;
        test_rise_time = $realtime;
        finish_screen("restarted by RST_N", 1'b0);
        lower_test();

        $display("clock stopped with TEST low, then back-to-back screens");
        wait_edges(3);
        raise_test(1'b1);
        finish_screen("before the stop", 1'b1);
        stop_clock();
        lower_test();
        check_idle("TEST lowered with the clock stopped");
        #1us;
        check_idle("clock stopped for 1 us");
        arm_screen();
        raise_test(1'b1);
        #1ns;
        check($sformatf("next screen: DONE low at TEST rise (%b)", done), done === 1'b0);
        finish_screen("after the stop", 1'b1);
        lower_test();
        wait_edges(3);
        raise_test(1'b0);
        finish_screen("back-to-back", 1'b0);
        lower_test();

        $display("clock started only after TEST rises");
        stop_clock();
        rst_n = 1'b0;
        #50ns;
        rst_n = 1'b1;
        raise_test(1'b1);
        #200ns;
        start_clock();
        test_rise_time = $realtime;
        finish_screen("clock started late", 1'b0);
        lower_test();
        wait_edges(3);
        raise_test(1'b1);
        finish_screen("armed screen", 1'b1);
        stop_clock();
        lower_test();
        #200ns;
        raise_test(1'b1);
        #200ns;
        start_clock();
        test_rise_time = $realtime;
        finish_screen("clock restarted after TEST rises", 1'b0);
        lower_test();

        $display("RST_N released while TEST is high");
        wait_edges(3);
        rst_n = 1'b0;
        raise_test(1'b1);
        wait_edges(2);
        rst_n = 1'b1;
        test_rise_time = $realtime;
        finish_screen("released with TEST high", 1'b0);
        stop_clock();
        lower_test();
        #200ns;
        raise_test(1'b1);
        #200ns;
        start_clock();
        test_rise_time = $realtime;
        finish_screen("TEST cycled with the clock stopped", 1'b0);
        lower_test();
        wait_edges(3);
        raise_test(1'b1);
        finish_screen("TEST low with the clock running", 1'b1);
        lower_test();

        $display("arming edge count");
        stop_clock();
        rst_n = 1'b0;
        #50ns;
        rst_n = 1'b1;
        start_clock();
        wait_edges(1);
        raise_test(1'b1);
        finish_screen("one edge with TEST low", 1'b0);
        stop_clock();
        lower_test();
        rst_n = 1'b0;
        #50ns;
        rst_n = 1'b1;
        start_clock();
        wait_edges(2);
        raise_test(1'b1);
        finish_screen("two edges with TEST low", 1'b1);
        lower_test();

        wait_edges(3);
        check($sformatf("no unknown output after reset (%0d)", unknown_outputs), unknown_outputs == 0);

        $display("checks = %0d", passed + failed);
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("known_misses = %0d", known_misses);
        $display("%0d passed, %0d failed", passed, failed);
        $display("known misses, counted apart from the failures: %0d", known_misses);
        if (failed != 0)
            $fatal(1, "sequencer testbench failed");
        $finish;
    end

endmodule
