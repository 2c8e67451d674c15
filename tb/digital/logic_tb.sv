`timescale 1ns/1ps
//------------------------------------------------------------------------------
// logic_tb.sv  controller driving the real-number model, self-checking
//------------------------------------------------------------------------------

module logic_tb #(
    parameter int WATCHDOG = 300000      // cycles
);

    localparam int NPOINTS   = 2;
    localparam int QUIET     = 0;
    localparam int NOISY     = 1;
    localparam int MAXCHAL   = 4096;
    localparam int MINCHAL   = 64;
    localparam int NPARTNER  = 64;         // challenges answered by the partner
    localparam int NDONE     = 143;        // VALID rises on this edge after the START edge
    localparam int MINSPLITS = 10;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        sleep = 1'b0;
    logic [63:0] chal  = '0;
    logic [63:0] sel;
    logic        cmp, cmp_clk, resp, valid, err, busy;
    int          point = QUIET;
    int          set   = 0;

    burrid_ctrl u_ctrl (
        .clk(clk), .rst_n(rst_n), .start(start), .chal(chal), .sleep(sleep), .cmp(cmp),
        .sel(sel), .cmp_clk(cmp_clk), .resp(resp), .valid(valid), .err(err), .busy(busy)
    );

    burrid_model #(.NPOINTS(NPOINTS)) u_model (
        .sel(sel), .cmp_clk(cmp_clk), .point(point), .set(set), .cmp(cmp)
    );

    always #50 clk = ~clk;

    //--------------------------------------------------------------------------
    // Checks
    //--------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    task automatic summary();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
    endtask

    initial begin
        repeat (WATCHDOG) @(posedge clk);
        check(1'b0, $sformatf("watchdog: the bench did not finish within %0d cycles", WATCHDOG));
        summary();
        $finish(0);
    end

    //--------------------------------------------------------------------------
    // Monitors
    //--------------------------------------------------------------------------

    // comparisons, and the decisions the controller sees since the last accepted START
    int comparisons = 0;
    int votes_seen  = 0;
    int ones_seen   = 0;

    always @(posedge cmp_clk) comparisons++;

    always @(negedge cmp_clk) begin
        votes_seen++;
        ones_seen += (cmp === 1'b1);
    end

    // Unknown outputs. The reduction XOR of all output bits is x exactly when one of them is x or
    // z, which avoids $isunknown on a concatenation (wrong in Icarus 13).
    bit  watch_unknown = 1'b0;
    int  unknown_edges = 0;
    real first_unknown = 0.0;

    always @(negedge clk)
        if (watch_unknown && (^{sel, cmp_clk, resp, valid, err, busy}) === 1'bx) begin
            if (unknown_edges == 0) first_unknown = $realtime;
            unknown_edges++;
        end

    //--------------------------------------------------------------------------
    // Challenge list
    //--------------------------------------------------------------------------

    logic [63:0] words [MAXCHAL];
    int          nwords    = 0;
    int          next_word = 0;

    function automatic int ones(input logic [31:0] v);
        int n = 0;
        for (int i = 0; i < 32; i++) n += v[i];
        return n;
    endfunction

    function automatic bit is_hex(input string text);
        byte c;
        for (int i = 0; i < text.len(); i++) begin
            c = text[i];
            if (!((c >= "0" && c <= "9") || (c >= "a" && c <= "f") || (c >= "A" && c <= "F")))
                return 1'b0;
        end
        return 1'b1;
    endfunction

    // one 16-digit hex word a line, '#' lines and empty lines skipped
    task automatic read_challenges(input string path);
        int          fd, lineno;
        string       line, text, extra;
        logic [63:0] w;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "logic_tb: cannot open %s", path);
        lineno = 0;
        while ($fgets(line, fd) > 0) begin
            lineno++;
            if ($sscanf(line, "%s", text) != 1 || text.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%s %s", text, extra) != 1 || text.len() != 16 || !is_hex(text)
                    || $sscanf(text, "%h", w) != 1)
                $fatal(1, "logic_tb: %s line %0d: not a 16-digit hex word", path, lineno);
            if (ones(w[31:0]) != 4 || ones(w[63:32]) != 4)
                $fatal(1, "logic_tb: %s line %0d: %h does not close four cells a side", path, lineno, w);
            if (nwords == MAXCHAL) $fatal(1, "logic_tb: more than %0d challenges in %s", MAXCHAL, path);
            words[nwords++] = w;
        end
        $fclose(fd);
        if (nwords < MINCHAL)
            $fatal(1, "logic_tb: %0d challenges in %s, at least %0d needed", nwords, path, MINCHAL);
    endtask

    function automatic logic [63:0] take();
        take      = words[next_word];
        next_word = (next_word + 1) % nwords;
    endfunction

    //--------------------------------------------------------------------------
    // Evaluations
    //--------------------------------------------------------------------------

    int responses = 0;
    int splits    = 0;

    // Called at a falling edge. START is sampled at the next rising edge, and the task returns
    // at the falling edge of cycle 0 with the challenge inputs scrambled.
    task automatic pulse_start(input logic [63:0] word);
        chal  = word;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        chal  = ~word;
    endtask

    // Accepted START, the whole evaluation, RESP against the model's majority
    task automatic evaluate(input logic [63:0] word, input string tag);
        bit expected;
        int first_valid = -1;
        int err_cycles  = 0;
        int busy_low    = 0;

        // The model looks at SEL only at CMP_CLK edges, so a challenge straight after its own
        // comparisons would carry on the vote count (draws 8 to 14) and no longer match majority().
        if (word === u_model.last_sel && point == u_model.last_point && set == u_model.last_set) begin
            check(1'b0, $sformatf("%s: bench error, challenge %h repeats the model's last comparison", tag, word));
            return;
        end

        expected = u_model.majority(point, set, word);
        pulse_start(word);
        votes_seen = 0;
        ones_seen  = 0;
        for (int n = 0; n <= NDONE; n++) begin
            if (n > 0) @(negedge clk);
            if (valid === 1'b1 && first_valid < 0) first_valid = n;
            if (err !== 1'b0) err_cycles++;
            if (n < NDONE && busy !== 1'b1) busy_low++;
        end

        check(first_valid == NDONE && err_cycles == 0 && busy_low == 0 && busy === 1'b0 && sel === word,
              $sformatf("%s: VALID first in cycle %0d (not %0d), ERR high in %0d cycles, BUSY low in %0d, busy=%b, SEL %h",
                        tag, first_valid, NDONE, err_cycles, busy_low, busy, sel));
        check(votes_seen == 7, $sformatf("%s: %0d comparisons, not 7", tag, votes_seen));
        check(resp === expected,
              $sformatf("%s: challenge %h at point %0d set %0d: RESP %b, model majority %b (%0d of %0d votes high)",
                        tag, word, point, set, resp, expected, ones_seen, votes_seen));
        responses++;
        if (votes_seen == 7 && (ones_seen == 3 || ones_seen == 4)) splits++;
    endtask

    // A START that must be refused, sampled at the next rising edge. ERR must be low before it.
    task automatic refused(input logic [63:0] word, input string tag);
        logic [63:0] sel_before;
        logic        err_before;
        int          count;
        int          bad = 0;
        sel_before = sel;
        err_before = err;
        count      = comparisons;
        pulse_start(word);
        check(err_before === 1'b0 && err === 1'b1 && valid === 1'b0 && busy === 1'b0 && cmp_clk === 1'b0
                  && sel === sel_before,
              $sformatf("%s: ERR %b then %b, VALID %b, BUSY %b, CMP_CLK %b, SEL %h (was %h)",
                        tag, err_before, err, valid, busy, cmp_clk, sel, sel_before));
        repeat (NDONE + 16) begin
            @(negedge clk);
            if (err !== 1'b1 || valid !== 1'b0 || busy !== 1'b0 || sel !== sel_before) bad++;
        end
        check(bad == 0 && comparisons == count,
              $sformatf("%s: %0d cycles changed after the refusal, %0d comparisons", tag, bad, comparisons - count));
    endtask

    // every challenge from the first to count at one point and set
    task automatic respond(input int at_point, input int at_set, input int count);
        int from_responses = responses;
        int from_splits    = splits;
        point = at_point;
        set   = at_set;
        for (int c = 0; c < count; c++)
            evaluate(words[c], $sformatf("response %0d", c));
        $display("point %0d set %0d: %0d responses, %0d from a 4/3 or 3/4 split", at_point, at_set,
                 responses - from_responses, splits - from_splits);
    endtask

    //--------------------------------------------------------------------------
    // Stimuli
    //--------------------------------------------------------------------------

    // ones in B + A
    logic [63:0] invalid [8] = '{
        64'h1110_0000_0000_1111,    // 3 + 4
        64'h1111_0000_0000_0111,    // 4 + 3
        64'h1111_1000_0000_1111,    // 5 + 4
        64'h1111_0000_0001_1111,    // 4 + 5
        64'hFF00_0000_0000_0000,    // 8 + 0
        64'h0000_0000_0F0F_0000,    // 0 + 8
        64'h0000_0000_0000_0000,
        64'hFFFF_FFFF_FFFF_FFFF
    };

    int busy_at [15] = '{1, 2, 15, 16, 17, 64, 127, 128, 129, 130, 131, 136, 141, 142, 143};

    initial begin
        string die_path, chal_path;
        logic  busy_before;
        int    count, bad;

        $timeformat(-9, 0, " ns", 0);
        if (!$value$plusargs("die=%s", die_path)) $fatal(1, "logic_tb: no +die=<die file>");
        if (!$value$plusargs("chal=%s", chal_path)) $fatal(1, "logic_tb: no +chal=<challenge list>");
        u_model.load(die_path);
        read_challenges(chal_path);

        // Reset
        #1 rst_n = 1'b0;
        #1 watch_unknown = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        // Responses
        respond(QUIET, 0, nwords);
        respond(NOISY, 0, nwords);
        respond(NOISY, 1, NPARTNER);
        point = NOISY;
        set   = 0;

        // Refused: invalid challenges
        foreach (invalid[i]) begin
            evaluate(take(), $sformatf("before invalid %h", invalid[i]));
            refused(invalid[i], $sformatf("invalid %h", invalid[i]));
            evaluate(take(), $sformatf("after invalid %h", invalid[i]));
        end

        // Refused: START while BUSY, the second START on edge k of the first
        foreach (busy_at[i]) begin
            evaluate(take(), $sformatf("before START on edge %0d", busy_at[i]));
            pulse_start(take());
            repeat (busy_at[i] - 1) @(negedge clk);
            refused(take(), $sformatf("START on edge %0d while BUSY", busy_at[i]));
            evaluate(take(), $sformatf("after START on edge %0d", busy_at[i]));
        end

        // Refused: START while SLEEP
        evaluate(take(), "before SLEEP");
        sleep = 1'b1;
        #1;
        check(valid === 1'b0 && busy === 1'b0 && cmp_clk === 1'b0 && sel === '0,
              $sformatf("SLEEP after an evaluation: VALID %b, BUSY %b, CMP_CLK %b, SEL %h at once",
                        valid, busy, cmp_clk, sel));
        @(negedge clk);
        refused(take(), "START while SLEEP");
        sleep = 1'b0;
        repeat (2) @(negedge clk);
        evaluate(take(), "after SLEEP");

        // SLEEP in each cycle of an evaluation
        for (int k = 0; k < NDONE; k++) begin
            pulse_start(take());
            repeat (k) @(negedge clk);
            busy_before = busy;
            sleep = 1'b1;
            #1;
            check(busy_before === 1'b1 && busy === 1'b0 && valid === 1'b0 && cmp_clk === 1'b0 && sel === '0,
                  $sformatf("SLEEP in cycle %0d: BUSY %b then %b, VALID %b, CMP_CLK %b, SEL %h at once",
                            k, busy_before, busy, valid, cmp_clk, sel));
            count = comparisons;
            bad   = 0;
            repeat (3) begin
                @(negedge clk);
                if (busy !== 1'b0 || valid !== 1'b0 || cmp_clk !== 1'b0 || sel !== '0) bad++;
            end
            check(bad == 0 && comparisons == count,
                  $sformatf("SLEEP in cycle %0d: %0d cycles not cleared while held, %0d comparisons",
                            k, bad, comparisons - count));
            sleep = 1'b0;
            repeat (2) @(negedge clk);
            evaluate(take(), $sformatf("after SLEEP in cycle %0d", k));
        end

        // Unknown outputs and vote splits
        check(unknown_edges == 0,
              $sformatf("outputs unknown at %0d falling edges after reset, first at %t", unknown_edges, first_unknown));
        $display("responses = %0d", responses);
        $display("splits = %0d", splits);
        check(splits >= MINSPLITS,
              $sformatf("%0d checked responses from a 4/3 or 3/4 split, at least %0d needed", splits, MINSPLITS));

        summary();
        $finish(0);
    end

endmodule
