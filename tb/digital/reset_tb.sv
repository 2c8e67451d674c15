`timescale 1ns/1ps
//------------------------------------------------------------------------------
// reset_tb.sv  every output bit of the controller around reset
//------------------------------------------------------------------------------
// Prints one SAMPLE line for each reading (phase, time in ps, the output bits from
// sel[63] down to busy) and a closing END line. tcl/logic_reset.tcl counts the
// unknown bits. The plusarg +before adds one reading ahead of reset, where every
// output is still unknown, as a known answer for the count.

module reset_tb;

    localparam int NHeld       = 16;
    localparam int NIdle       = 32;
    localparam int NEvaluation = 160;

    logic        clk = 1'b0;
    logic        run_clock = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        sleep = 1'b0;
    logic        cmp = 1'bx;
    logic [63:0] chal = 'x;
    logic [63:0] sel;
    logic        cmp_clk, resp, valid, err, busy;
    int          samples = 0;

    burrid_ctrl dut (
        .clk(clk), .rst_n(rst_n), .start(start), .chal(chal), .sleep(sleep), .cmp(cmp),
        .sel(sel), .cmp_clk(cmp_clk), .resp(resp), .valid(valid), .err(err), .busy(busy)
    );

    // 10 MHz clock, started once reset is asserted
    always begin
        wait (run_clock);
        #50 clk = ~clk;
    end

    // Comparator stand-in
    logic [6:0] pattern = 7'b1011001;
    int         vote = 0;
    always @(posedge cmp_clk) begin
        #30 cmp = pattern[6 - (vote % 7)];
        vote++;
    end

    task automatic sample(input string phase);
        $display("SAMPLE %s %0t %b", phase, $time, {sel, cmp_clk, resp, valid, err, busy});
        samples++;
    endtask

    initial begin
        // Before reset the outputs may be unknown and are read only under +before.
        #5 if ($test$plusargs("before")) sample("before");
        #5 rst_n = 1'b0;

        // Asserted, clock still stopped
        #1 sample("asserted");

        // Held, with the challenge and comparator inputs unknown
        run_clock = 1'b1;
        repeat (NHeld) begin
            @(negedge clk);
            sample("held");
        end

        // Released at a falling edge, inputs known from here on
        rst_n = 1'b1;
        chal  = '0;
        cmp   = 1'b0;
        repeat (NIdle) begin
            @(negedge clk);
            sample("idle");
        end

        // One evaluation of a valid challenge
        chal  = {28'b0, 4'b1111, 28'b0, 4'b1111};
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        sample("evaluation");
        repeat (NEvaluation - 1) begin
            @(negedge clk);
            sample("evaluation");
        end

        $display("END samples=%0d", samples);
        $finish;
    end

    // Watchdog
    initial begin
        #100us;
        $display("WATCHDOG at %0t", $time);
        $fatal(1);
    end

endmodule
