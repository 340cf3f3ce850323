// Settling screen sequencer

module tidbuf_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic decision,
    output logic strobe,
    output logic pass,
    output logic done
);

    localparam int STROBE_EDGE = 40;

    // The release takes edges 0 and 1, so before edge k the count holds k - 2
    localparam int STROBE_COUNT = STROBE_EDGE - 2;
    localparam int LAST_COUNT = STROBE_COUNT + 1;

    logic       clear_n;
    logic [1:0] release_sync;
    logic       running;
    logic [5:0] count;
    logic       start;
    logic [1:0] arm;
    logic       qualified;

    // Combine the clears
    // always_comb runs once at time zero, after the flip-flops wait, so a clear
    // held since power-up (TEST low, RST_N unknown) still reaches them in simulation.
    always_comb clear_n = rst_n & test;

    // Release the clear through two flip-flops
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign running = release_sync[1];
    assign start = running && count == '0;

    // Count the screen cycles
    always_ff @(posedge clk or negedge running) begin
        if (!running)
            count <= '0;
        else if (count != 6'(LAST_COUNT))
            count <= count + 6'd1;
    end

    // Raise the strobe for one cycle
    always_ff @(posedge clk or negedge running) begin
        if (!running)
            strobe <= 1'b0;
        else
            strobe <= count == 6'(STROBE_COUNT);
    end

    // Arm on two edges with TEST low
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            arm <= 2'b00;
        else if (!test)
            arm <= {arm[0], 1'b1};
        else if (start)
            arm <= 2'b00;
    end

    // Keep the arm state of this screen
    always_ff @(posedge clk or negedge running) begin
        if (!running)
            qualified <= 1'b0;
        else if (start)
            qualified <= arm[1];
    end

    // Store the held decision after the strobe
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            pass <= 1'b0;
            done <= 1'b0;
        end else if (strobe) begin
            pass <= decision & qualified;
            done <= 1'b1;
        end
    end

endmodule
