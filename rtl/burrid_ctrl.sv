`timescale 1ns/1ps
// burrid_ctrl: the Burrid controller (VDDD domain).
//
// Behaviour of "Burrid: architecture", sections Pins and Operation, with design-review finding R6.
//
// Cycle count. E0 is the START edge: the rising CLK edge at which START = 1 is sampled and the
// challenge is accepted. E(n) is the n-th rising edge after it; "cycle n" is the CLK period that
// follows E(n). Register outputs change just after the edge named.
//   E0              CHAL registered, VALID and ERR low, BUSY high, SEL = all ones (settle assist)
//   E16             SEL = registered challenge (cycles 0..15 had all ones: 16 cycles)
//   E128 + 2k       CMP_CLK high (evaluate), k = 0..6   (wait of 128 cycles = cycles 0..127)
//   E129 + 2k       CMP_CLK low (reset); CMP sampled into cmp_q at this edge, which ends the
//                   evaluate cycle
//   E130 + 2k       vote k moves from cmp_q into the vote register (its second flop)
//   E143            RESP = majority of the 7 votes, VALID high, BUSY low
// So VALID rises on the 143rd rising edge after the START edge: 128 cycles of wait, 14 cycles of
// comparisons (7 x evaluate + reset), and 1 cycle in which the last vote, moved into the vote
// register at E142, is counted into RESP. SEL keeps the challenge during the comparisons and
// after VALID (see the sel register below).
//
// START is a level sampled on every edge: it must be high for exactly one cycle. A second cycle
// high is a START while BUSY and is refused.
//
// Reset domains.
//   rst_ni  : RST_N through a two-flop synchroniser (asynchronous assertion, release on the second
//             edge). Clears the registered challenge, ERR and RESP.
//   run     : low at once while RST_N is low or SLEEP is high; released on the second edge after
//             both are gone (two flops). Its low level clears, asynchronously, everything an
//             evaluation holds: BUSY, VALID, the votes and their count, SEL (all switches open) and
//             CMP_CLK (latch in reset). While run is low a START is refused as "in SLEEP".
//   A START sampled at the same edge at which SLEEP rises may see run either way; the evaluation
//   is cleared in both cases, only ERR may then take either value.
//
// CMP. It comes from the comparator's output SR latch, which takes the strong-arm decision early in
// the evaluate cycle (target: within 30 ns at ss_cold) and holds it through the reset phase. The
// sampling edge ends a whole 100 ns evaluate cycle, so in normal operation CMP has settled long
// before it and setup and hold are met by construction. Should the latch fail to decide, cmp_q may
// go metastable; it is read only one full cycle later, by the vote register, so cmp_q and the vote
// register form a two-flop synchroniser for CMP anyway.
//
// Synthesisable: no latches, no initial blocks; every register has an asynchronous reset.
// Checked here in Icarus by tb/digital/ctrl_tb.sv (see that file for what it covers).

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

    // ---- reset synchroniser ----
    logic [1:0] rst_sync;
    logic       rst_ni;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    assign rst_ni = rst_sync[1];

    // ---- run synchroniser: SLEEP (or reset) clears at once, release after two flops ----
    logic       run_in_n;
    logic [1:0] run_sync;
    logic       run;
    assign run_in_n = rst_n & ~sleep;
    always_ff @(posedge clk or negedge run_in_n)
        if (!run_in_n) run_sync <= 2'b00;
        else           run_sync <= {run_sync[0], 1'b1};
    assign run = run_sync[1];

    // ---- ones in a word: the challenge check (exactly four ones in each half) and the majority ----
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

    // ---- evaluation state (cleared while run is low) ----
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
            // Abandon any running evaluation; SEL stays as it was.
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
    // After VALID, SEL keeps the challenge: the nodes stay at the value the response was taken
    // from, no switch toggles (no charge injection, no driver current) until the next START, and
    // the cells draw the same current whether their switch is open or closed. Opening all
    // switches would leave the array nodes floating.

    // ---- challenge, ERR and RESP (cleared by reset only) ----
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
