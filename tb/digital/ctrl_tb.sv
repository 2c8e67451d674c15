`timescale 1ns/1ps
// ctrl_tb: self-checking Icarus bench of burrid_ctrl (iverilog -g2012; run with `vvp -N`).
//
// The bench drives its inputs at falling CLK edges and reads the outputs at falling edges, so
// every reading is the state of one whole cycle. "Cycle n" is the period after the n-th rising
// edge E(n) that follows the START edge E0 (the edge at which START = 1 is sampled), as in the
// controller's header.
//
// The comparator is a behavioural stand-in: 30 ns after CMP_CLK rises it gives the next bit of
// a 7-bit pattern (first vote in bit 6); 10 ns after CMP_CLK falls it drives the complement. The
// real output latch holds its decision through the reset phase; the complement is deliberate, so
// that a controller sampling at any other edge than the one ending the evaluate cycle reads wrong
// votes and, with four or three ones in seven, the wrong majority.
//
// Checks: valid evaluations (resp, vote order, SEL settle assist then challenge, CMP_CLK pulses,
// sample edges, VALID on the 143rd edge); refused STARTs (invalid counts, while BUSY at many
// cycles, while SLEEP and during its synchronised release, after a completed evaluation);
// SLEEP at each of the 144 cycles 0..143 of an evaluation; RST_N in an evaluation; START held two
// cycles; and no unknown output bit at any falling edge from the first reset on.
// Last line: "<N> passed, <N> failed". On a failure the bench ends with $stop, which `vvp -N`
// turns into exit code 1. A watchdog of a fixed number of cycles ends a hung run as a failure.

module ctrl_tb;

    localparam int NDone = 143;     // VALID rises on this edge after the START edge

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        sleep = 1'b0;
    logic        cmp = 1'b0;
    logic [63:0] chal = '0;
    logic [63:0] sel;
    logic        cmp_clk, resp, valid, err, busy;

    burrid_ctrl dut (
        .clk(clk), .rst_n(rst_n), .start(start), .chal(chal), .sleep(sleep), .cmp(cmp),
        .sel(sel), .cmp_clk(cmp_clk), .resp(resp), .valid(valid), .err(err), .busy(busy)
    );

    always #50 clk = ~clk;          // 10 MHz

    // ---- bookkeeping ----
    int n_pass = 0;
    int n_fail = 0;

    task automatic check(input bit ok, input string what);
        if (ok) n_pass++;
        else begin
            n_fail++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // ---- comparator stand-in ----
    logic [6:0] pat = '0;
    int         k_cmp = 0;
    always @(posedge cmp_clk) begin
        #30 cmp = pat[6 - (k_cmp % 7)];
        k_cmp++;
    end
    always @(negedge cmp_clk) begin
        #10 cmp = ~cmp;
    end

    // ---- unknown outputs: counted at every falling edge once the first reset is applied ----
    // (Icarus 13 returns 1 from $isunknown on a concatenation of known bits; the reduction XOR
    // of all output bits is x exactly when one of them is x or z.)
    function automatic bit outs_unknown();
        return (^{sel, cmp_clk, resp, valid, err, busy}) === 1'bx;
    endfunction

    bit mon_x = 1'b0;
    int n_x = 0;
    always @(negedge clk)
        if (mon_x && outs_unknown()) begin
            n_x++;
            if (n_x <= 5) $display("unknown output at %0t: sel=%h cmp_clk=%b resp=%b valid=%b err=%b busy=%b",
                                   $time, sel, cmp_clk, resp, valid, err, busy);
        end

    // ---- helpers ----
    function automatic bit maj7(input logic [6:0] p);
        int n = 0;
        for (int i = 0; i < 7; i++) n += p[i];
        return n >= 4;
    endfunction

    function automatic bit is_eval(input int n);  // cycle n is an evaluate cycle
        return n >= 128 && n <= 140 && n % 2 == 0;
    endfunction

    // Call mid-cycle (at a falling edge): START is sampled at the next rising edge (E0); returns
    // at the falling edge of cycle 0.
    task automatic pulse_start(input logic [63:0] c);
        start = 1'b1;
        chal  = c;
        @(negedge clk);
        start = 1'b0;
        chal  = ~c;              // garbage after the edge: the controller must use its register
    endtask

    // Accepted START, then the whole evaluation; every property once per evaluation.
    task automatic eval_ok(input logic [63:0] c, input logic [6:0] p, input string tag);
        int bad_sel = 0, bad_clk = 0, bad_busy = 0, bad_smp = 0, bad_err = 0, bad_valid = 0;
        int n_valid = -1;
        bit r_ok = 0, v_ok = 0;
        pat   = p;
        k_cmp = 0;
        pulse_start(c);
        for (int n = 0; n <= 150; n++) begin
            if (n > 0) @(negedge clk);
            if (sel !== (n < 16 ? {64{1'b1}} : c)) bad_sel++;
            if (cmp_clk !== is_eval(n)) bad_clk++;
            if (busy !== (n < NDone)) bad_busy++;
            if (dut.smp_q !== (n >= 129 && n <= 141 && n % 2 == 1)) bad_smp++;
            if (err !== 1'b0) bad_err++;
            if (valid === 1'b1 && n_valid < 0) n_valid = n;
            if (valid !== (n >= NDone)) bad_valid++;          // low before edge 143, high after
            if (n == NDone) begin
                r_ok = (resp === maj7(p));
                v_ok = (dut.votes === p);
            end
        end
        check(bad_sel == 0,  $sformatf("%s: SEL all ones for cycles 0..15, then the challenge (%0d bad cycles)", tag, bad_sel));
        check(bad_clk == 0,  $sformatf("%s: CMP_CLK high in cycles 128,130..140 only (%0d bad cycles)", tag, bad_clk));
        check(bad_smp == 0,  $sformatf("%s: CMP sampled at edges 129,131..141 (%0d bad cycles)", tag, bad_smp));
        check(bad_busy == 0, $sformatf("%s: BUSY high for cycles 0..142 (%0d bad cycles)", tag, bad_busy));
        check(bad_err == 0,  $sformatf("%s: ERR low (%0d bad cycles)", tag, bad_err));
        check(n_valid == NDone && bad_valid == 0,
              $sformatf("%s: VALID rises on edge %0d after START and stays high (first high in cycle %0d, %0d bad cycles)",
                        tag, NDone, n_valid, bad_valid));
        check(r_ok, $sformatf("%s: RESP = majority of %b = %0d (got %b)", tag, p, maj7(p), resp));
        check(v_ok, $sformatf("%s: votes in order %b (got %b)", tag, p, dut.votes));
    endtask

    // A START that must be refused; sel_before is SEL in the cycle before its edge.
    task automatic expect_refused(input logic [63:0] sel_before, input string tag);
        int bad = 0;
        // now at the falling edge of the cycle after the refused START edge
        check(err === 1'b1 && valid === 1'b0 && busy === 1'b0 && cmp_clk === 1'b0,
              $sformatf("%s: ERR high, VALID, BUSY and CMP_CLK low (err=%b valid=%b busy=%b cmp_clk=%b)",
                        tag, err, valid, busy, cmp_clk));
        check(sel === sel_before, $sformatf("%s: SEL left as it was (%h, was %h)", tag, sel, sel_before));
        for (int n = 0; n < 300; n++) begin
            @(negedge clk);
            if (cmp_clk !== 1'b0 || valid !== 1'b0 || busy !== 1'b0 || err !== 1'b1 || sel !== sel_before) bad++;
        end
        check(bad == 0, $sformatf("%s: nothing evaluated for 300 cycles after (%0d bad cycles)", tag, bad));
    endtask

    // ---- stimuli ----
    localparam logic [63:0] C1 = 64'h1111_0000_0000_1111;   // 4 + 4 ones
    localparam logic [63:0] C2 = 64'h8000_4021_8421_0000;   // 4 + 4
    localparam logic [63:0] C3 = 64'h0000_000F_F000_0000;   // 4 + 4

    logic [63:0] bad_chal [8] = '{
        64'h1110_0000_0000_1111,    // 3 + 4
        64'h1111_0000_0000_0111,    // 4 + 3
        64'h1111_1000_0000_1111,    // 5 + 4
        64'h1111_0000_0001_1111,    // 4 + 5
        64'hFF00_0000_0000_0000,    // 8 + 0: eight ones, wrong halves
        64'h0000_0000_0F0F_0000,    // 0 + 8
        64'h0000_0000_0000_0000,    // none
        64'hFFFF_FFFF_FFFF_FFFF     // all
    };

    int busy_at [14] = '{1, 2, 15, 16, 17, 64, 127, 128, 129, 130, 131, 141, 142, 143};

    // ---- watchdog: a fixed number of cycles ----
    initial begin
        repeat (200000) @(posedge clk);
        check(1'b0, "watchdog: bench did not finish within 200000 cycles");
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $stop(0);
    end

    initial begin
        logic [63:0] s;
        int bad_async, bad_hold, bad_after, first_bad;

        $timeformat(-9, 1, " ns", 0);

        // ---------------- reset ----------------
        #1 rst_n = 1'b0;
        mon_x = 1'b1;
        #1;
        check(!outs_unknown(),
              "reset: all outputs known at once when RST_N falls, before any clock edge");
        check(sel === '0 && {cmp_clk, resp, valid, err, busy} === 5'b0, "reset: all outputs low");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check(!outs_unknown() && busy === 1'b0,
              "reset released: outputs known, idle");

        // ---------------- valid evaluations: 4 and 3 ones of 7, both orders ----------------
        eval_ok(C1, 7'b1011001, "eval C1 4/7");
        eval_ok(C2, 7'b0100110, "eval C2 3/7");
        eval_ok(C3, 7'b1110000, "eval C3 3/7 leading");
        eval_ok(C1, 7'b0001111, "eval C1 4/7 trailing");
        eval_ok(C2, 7'b1000111, "eval C2 4/7");
        eval_ok(C3, 7'b1111111, "eval C3 7/7");
        eval_ok(C1, 7'b0000000, "eval C1 0/7");

        // ---------------- refused: invalid challenge after a completed evaluation ----------------
        foreach (bad_chal[i]) begin
            eval_ok(C2, 7'b1101010, $sformatf("before invalid %0d", i));
            check(valid === 1'b1, $sformatf("invalid %0d: VALID high before the refused START", i));
            s = sel;
            pulse_start(bad_chal[i]);
            expect_refused(s, $sformatf("invalid %h after a completed evaluation", bad_chal[i]));
        end

        // An accepted START after a refused one clears ERR (checked cycle by cycle in eval_ok).
        eval_ok(C3, 7'b0110101, "eval after refused");

        // ---------------- refused: while BUSY, second START on edge E(k) ----------------
        foreach (busy_at[i]) begin
            pat = 7'b1010101;
            k_cmp = 0;
            pulse_start(C1);              // E0; now in cycle 0
            repeat (busy_at[i] - 1) @(negedge clk);
            s = sel;                      // SEL in the cycle before E(k)
            pulse_start(C2);              // valid challenge: refused only for BUSY
            expect_refused(s, $sformatf("START while BUSY at edge %0d", busy_at[i]));
        end
        eval_ok(C2, 7'b1100100, "eval after BUSY refusals");

        // ---------------- refused: while SLEEP, after a completed evaluation ----------------
        eval_ok(C1, 7'b1011100, "before sleep refusal");
        #10 sleep = 1'b1;
        #1;
        check(valid === 1'b0 && busy === 1'b0 && sel === '0 && cmp_clk === 1'b0,
              "SLEEP when idle with VALID high: VALID low, SEL open at once");
        pulse_start(C3);
        expect_refused(64'h0, "START while SLEEP after a completed evaluation");
        // release, then START on the 1st, 2nd edge after it (still held: two flops), 3rd accepted
        for (int e = 1; e <= 2; e++) begin
            @(negedge clk);
            sleep = 1'b0;                 // falls mid-cycle
            repeat (e - 1) @(negedge clk);
            pulse_start(C3);
            expect_refused(64'h0, $sformatf("START on edge %0d after SLEEP falls", e));
            sleep = 1'b1;
            @(negedge clk);
        end
        @(negedge clk);
        sleep = 1'b0;
        repeat (2) @(negedge clk);        // START then lands on the 3rd edge
        eval_ok(C3, 7'b0011101, "START on edge 3 after SLEEP falls: accepted");

        // ---------------- SLEEP in an evaluation, at each cycle 0..143 ----------------
        bad_async = 0; bad_hold = 0; bad_after = 0; first_bad = -1;
        for (int k = 0; k <= NDone; k++) begin
            pat = 7'b1011001;
            k_cmp = 0;
            pulse_start(C2);
            repeat (k) @(negedge clk);    // falling edge of cycle k
            #20 sleep = 1'b1;
            #1;
            if (busy !== 1'b0 || valid !== 1'b0 || sel !== '0 || cmp_clk !== 1'b0 ||
                dut.nvote !== 3'd0 || dut.votes !== 7'd0 || dut.smp_q !== 1'b0) begin
                bad_async++;
                if (first_bad < 0) first_bad = k;
            end
            repeat (3) begin
                @(negedge clk);
                if (busy !== 1'b0 || valid !== 1'b0 || sel !== '0 || cmp_clk !== 1'b0) bad_hold++;
            end
            sleep = 1'b0;
            repeat (3) begin               // still cleared through the release
                @(negedge clk);
                if (busy !== 1'b0 || valid !== 1'b0 || sel !== '0 || cmp_clk !== 1'b0) bad_after++;
            end
        end
        check(bad_async == 0, $sformatf("SLEEP at cycles 0..143: BUSY, VALID, SEL, CMP_CLK and votes cleared at once (%0d bad, first at cycle %0d)", bad_async, first_bad));
        check(bad_hold == 0,  $sformatf("SLEEP at cycles 0..143: held cleared while SLEEP is high (%0d bad cycles)", bad_hold));
        check(bad_after == 0, $sformatf("SLEEP at cycles 0..143: nothing resumes after release (%0d bad cycles)", bad_after));
        eval_ok(C1, 7'b0101110, "eval after the SLEEP sweep");

        // ---------------- RST_N in an evaluation ----------------
        pat = 7'b1111000;
        k_cmp = 0;
        pulse_start(C3);
        repeat (130) @(negedge clk);
        #20 rst_n = 1'b0;
        #1;
        check(sel === '0 && {cmp_clk, resp, valid, err, busy} === 5'b0,
              "RST_N in an evaluation: all outputs low at once");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        eval_ok(C3, 7'b1111000, "eval after reset in an evaluation");

        // ---------------- START held for two cycles: the second is a START while BUSY ----------------
        @(negedge clk);
        start = 1'b1;
        chal  = C1;
        @(negedge clk);
        @(negedge clk);
        start = 1'b0;
        expect_refused({64{1'b1}}, "START held two cycles");

        // ---------------- unknown outputs ----------------
        $display("unknown outputs after reset: %0d", n_x);
        check(n_x == 0, $sformatf("no unknown output bit at any falling edge since reset (%0d)", n_x));

        $display("%0d passed, %0d failed", n_pass, n_fail);
        if (n_fail != 0) $stop(0);
        $finish(0);
    end

endmodule
