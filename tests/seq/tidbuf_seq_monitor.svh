// Sequencer output monitors and checks

// Sample the outputs after each edge
always @(posedge clk) begin
    #1ns;
    if (strobe === 1'b1) begin
        if (strobe_first_edge < 0)
            strobe_first_edge = edge_number;
        strobe_last_edge = edge_number;
    end
    if (done === 1'b1 && done_edge < 0) begin
        done_edge = edge_number;
        pass_at_done = pass;
    end
end

always @(pass) begin
    if (test && rst_n && done_edge >= 0)
        pass_moved = 1'b1;
end

always @(negedge done) begin
    if (test && rst_n)
        done_dropped = 1'b1;
end

// Count unknown outputs once reset has been applied
always @(strobe or pass or done) begin
    if (reset_applied && (^{strobe, pass, done}) === 1'bx) begin
        unknown_outputs++;
        $display("  unknown output at %0t: strobe %b pass %b done %b", $time, strobe, pass, done);
    end
end

// Stop a testbench that hangs
initial begin
    #1ms;
    $fatal(1, "testbench timed out in simulation at %0t", $time);
end

task automatic check(input string what, input bit condition);
    if (condition) begin
        passed++;
        $display("  ok    %s", what);
    end else begin
        failed++;
        $display("  FAIL  %s", what);
    end
endtask

// Count a documented hole apart from the failures
task automatic check_known_miss(input string what, input bit condition);
    if (condition) begin
        passed++;
        $display("  ok    %s", what);
    end else begin
        known_misses++;
        $display("  KNOWN MISS  %s", what);
    end
endtask

task automatic check_idle(input string what);
    check($sformatf("%s: strobe, PASS and DONE are 0 (%b %b %b)", what, strobe, pass, done),
          strobe === 1'b0 && pass === 1'b0 && done === 1'b0);
endtask

task automatic start_clock();
    clock_running = 1'b1;
endtask

// Stop the clock in its low phase
task automatic stop_clock();
    clock_running = 1'b0;
    wait (clk == 1'b0);
endtask

task automatic wait_edges(input int edges);
    repeat (edges) @(posedge clk);
    #10ns;
endtask
