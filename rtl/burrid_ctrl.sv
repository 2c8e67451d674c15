`timescale 1ns/1ps
//------------------------------------------------------------------------------
// burrid_ctrl.sv  challenge controller: settle, seven votes, majority
//------------------------------------------------------------------------------

module burrid_ctrl (
    input  logic        clk,
    input  logic        rst_n,     // asynchronous, active low; release synchronised
    input  logic        start,     // one clk cycle high
    input  logic [63:0] chal,      // [31:0] array A, [63:32] array B; four ones in each half
    input  logic        sleep,     // asynchronous; release synchronised
    input  logic        cmp,       // comparator decision (1: V(INP) side higher)
    output logic [63:0] sel,       // cell switches, 1 = closed
    output logic        cmp_clk,   // 1 = latch evaluates, 0 = latch in reset
    output logic        resp,
    output logic        valid,
    output logic        err,
    output logic        busy
);

    localparam int unsigned NSettle = 16;                      // cycles of settle assist
    localparam int unsigned NWait   = 128;                     // cycles from START to 1st evaluate
    localparam int unsigned NVotes  = 7;
    localparam int unsigned NMaj    = 4;                       // majority: 4 or more of 7
    localparam int unsigned NDone   = NWait + 2 * NVotes + 1;  // 143: edge at which VALID rises

    //--------------------------------------------------------------------------
    // Synchronisers
    //--------------------------------------------------------------------------

    // reset
    logic [1:0] rst_sync;
    logic       rst_ni;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    assign rst_ni = rst_sync[1];

    // run: SLEEP or reset clears at once, release after two flops
    logic       run_in_n;
    logic [1:0] run_sync;
    logic       run;
    assign run_in_n = rst_n & ~sleep;
    always_ff @(posedge clk or negedge run_in_n)
        if (!run_in_n) run_sync <= 2'b00;
        else           run_sync <= {run_sync[0], 1'b1};
    assign run = run_sync[1];

    //--------------------------------------------------------------------------
    // Challenge check
    //--------------------------------------------------------------------------
    function automatic logic [5:0] ones32(input logic [31:0] v);
        logic [5:0] n;
        n = '0;
        for (int i = 0; i < 32; i++) n = n + {5'b0, v[i]};
        return n;
    endfunction

    logic chal_ok, accept, refuse;
    assign chal_ok = (ones32(chal[31:0]) == 6'd4) && (ones32(chal[63:32]) == 6'd4);
    assign accept  = start & chal_ok & ~busy & run;
    assign refuse  = start & ~accept;   // invalid challenge, BUSY, or in SLEEP / reset hold

    //--------------------------------------------------------------------------
    // Evaluation
    //--------------------------------------------------------------------------
    logic [7:0] cyc;       // edges since the START edge: cyc = n during cycle n
    logic [7:0] cyc_nx;
    logic       cmp_q;     // CMP sampled at the edge that ends an evaluate cycle
    logic       smp_q;     // cmp_q holds a vote not yet moved into the vote register
    logic [6:0] votes;     // votes in order: the first ends in bit 6
    logic [2:0] nvote;     // votes taken
    logic       fin;       // this edge completes the evaluation
    logic [63:0] chal_q;   // registered challenge

    assign cyc_nx = cyc + 8'd1;
    assign fin    = busy & ~start & (cyc_nx == 8'(NDone));

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            busy    <= 1'b0;
            valid   <= 1'b0;
            sel     <= '0;        // all switches open in sleep and reset
            cmp_clk <= 1'b0;      // latch held in reset
            cyc     <= '0;
            cmp_q   <= 1'b0;
            smp_q   <= 1'b0;
            votes   <= '0;
            nvote   <= '0;
        end else if (accept) begin
            busy    <= 1'b1;
            valid   <= 1'b0;
            sel     <= '1;        // settle assist: all 32 cells of each array closed
            cmp_clk <= 1'b0;
            cyc     <= '0;
            cmp_q   <= 1'b0;
            smp_q   <= 1'b0;
            votes   <= '0;
            nvote   <= '0;
        end else if (refuse) begin
            // abandon, SEL kept
            busy    <= 1'b0;
            valid   <= 1'b0;
            cmp_clk <= 1'b0;
            cyc     <= '0;
            smp_q   <= 1'b0;
            votes   <= '0;
            nvote   <= '0;
        end else if (busy) begin
            cyc     <= cyc_nx;
            if (cyc_nx == 8'(NSettle))
                sel <= chal_q;
            cmp_clk <= (cyc_nx >= 8'(NWait)) && (cyc_nx < 8'(NWait + 2 * NVotes)) && !cyc_nx[0];
            smp_q   <= cmp_clk;               // this edge ends an evaluate cycle
            if (cmp_clk)
                cmp_q <= cmp;
            if (smp_q) begin
                votes <= {votes[5:0], cmp_q};
                nvote <= nvote + 3'd1;
            end
            if (fin) begin
                busy  <= 1'b0;
                valid <= 1'b1;
            end
        end
    // SEL keeps the challenge after VALID, because opening every switch would leave the array
    // nodes floating and toggle the switches for nothing.

    //--------------------------------------------------------------------------
    // Challenge, ERR and RESP, cleared by reset only
    //--------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_ni)
        if (!rst_ni) begin
            chal_q <= '0;
            err    <= 1'b0;
            resp   <= 1'b0;
        end else begin
            if (accept) begin
                chal_q <= chal;
                err    <= 1'b0;
            end else if (refuse) begin
                err    <= 1'b1;
            end
            if (fin)
                resp <= (ones32({25'b0, votes}) >= 6'(NMaj));
        end

endmodule
