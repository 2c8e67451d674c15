`timescale 1ns/1ps
// ------------------------------------------------------------------------------
// burrid_digital.sv  controller and stimulus sequencer of the top bench
// ------------------------------------------------------------------------------
//
// stim.txt, read from the current folder, one statement a line ('#' starts a comment):
//   trim N       trim code 0..63, held for the whole run (default 32)
//   cal B        0 or 1, held for the whole run (default 0)
//   wake N       SLEEP high for the first N clk cycles (default 0)
//   chal H       a challenge, 16 hex digits, SEL[63:0] MSB first; 1 to 64 lines, played in order
// Anything else prints one line starting "BURRID error" and calls $finish, so "BURRID done" never
// appears and the caller must fail the run.
//
// Printed lines:
//   BURRID config trim=<n> cal=<b> wake=<n> challenges=<n>
//   BURRID k=<index> chal=<hex16> start_ns=<t> resp=<0|1> valid=<0|1> err=<0|1> timeout=<0|1> votes=<7 chars> cmp_ns=<t1>,...,<t7>
//   BURRID done
// votes and cmp_ns are the controller's own registers each time its sample flag is set; a vote not
// taken prints '-'.

module burrid_digital (
    input  logic        clk,       // 10 MHz bench clock
    input  logic        cmp,       // comparator decision
    output logic [31:0] sel_hi,    // SEL[63:32], array B
    output logic [31:0] sel_lo,    // SEL[31:0], array A
    output logic        cmp_clk,
    output logic [5:0]  trim,
    output logic        cal,
    output logic        sleep
);

    localparam int MaxChal    = 64;
    localparam int RstCycles  = 4;
    localparam int TimeoutCyc = 400;

    // ---- controller ----
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [63:0] chal  = '0;
    logic [63:0] sel;
    logic        resp, valid, err, busy;
    // outputs start at 0, the default code is set in read_stim
    logic [5:0]  trim_r  = 6'd0;
    logic        cal_r   = 1'b0;
    logic        sleep_r = 1'b0;

    burrid_ctrl u_ctrl (
        .clk(clk), .rst_n(rst_n), .start(start), .chal(chal), .sleep(sleep_r), .cmp(cmp),
        .sel(sel), .cmp_clk(cmp_clk), .resp(resp), .valid(valid), .err(err), .busy(busy)
    );

    assign sel_hi = sel[63:32];
    assign sel_lo = sel[31:0];
    assign trim   = trim_r;
    assign cal    = cal_r;
    assign sleep  = sleep_r;

    // ---- stimulus file ----
    logic [63:0] chals [MaxChal];
    int          n_chal = 0;
    int          wake_n = 0;

    // Decimal value of 1 to 7 digits, or -1.
    function automatic int dec_val(input string s);
        int v;
        v = 0;
        if (s.len() < 1 || s.len() > 7) return -1;
        for (int i = 0; i < s.len(); i++) begin
            if (s[i] < "0" || s[i] > "9") return -1;
            v = v * 10 + (s[i] - "0");
        end
        return v;
    endfunction

    // {1, value} for exactly 16 hex digits, else {0, 0}.
    function automatic logic [64:0] hex16_val(input string s);
        logic [63:0] v;
        logic [3:0]  d;
        v = '0;
        if (s.len() != 16) return '0;
        for (int i = 0; i < 16; i++) begin
            if (s[i] >= "0" && s[i] <= "9")      d = 4'(s[i] - "0");
            else if (s[i] >= "a" && s[i] <= "f") d = 4'(s[i] - "a" + 10);
            else if (s[i] >= "A" && s[i] <= "F") d = 4'(s[i] - "A" + 10);
            else return '0;
            v = {v[59:0], d};
        end
        return {1'b1, v};
    endfunction

    // Returns an empty string on success, else the reason.
    task automatic read_stim(output string why);
        int          fd, lineno, nf, v, cut;
        bit          seen_trim, seen_cal, seen_wake;
        string       line, kw, arg, extra;
        logic [64:0] c;
        why = "";
        trim_r = 6'd32;                // the default code
        seen_trim = 0; seen_cal = 0; seen_wake = 0;
        fd = $fopen("stim.txt", "r");
        if (fd == 0) begin
            why = "stim.txt: cannot open in the current folder";
            return;
        end
        lineno = 0;
        while ($fgets(line, fd) > 0) begin
            lineno++;
            cut = line.len();
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    cut = i;
                    break;
                end
            if (cut == 0) continue;
            line = line.substr(0, cut - 1);
            kw = ""; arg = ""; extra = "";
            nf = $sscanf(line, "%s %s %s", kw, arg, extra);
            if (nf <= 0 || kw == "") continue;                  // blank
            if (nf != 2) begin
                why = $sformatf("stim.txt line %0d: expected a keyword and one value", lineno);
                break;
            end
            if (kw == "trim") begin
                v = dec_val(arg);
                if (seen_trim || v < 0 || v > 63) begin
                    why = $sformatf("stim.txt line %0d: trim needs one code 0..63, given once", lineno);
                    break;
                end
                trim_r = 6'(v);
                seen_trim = 1;
            end else if (kw == "cal") begin
                v = dec_val(arg);
                if (seen_cal || v < 0 || v > 1) begin
                    why = $sformatf("stim.txt line %0d: cal needs one 0 or 1, given once", lineno);
                    break;
                end
                cal_r = v[0];
                seen_cal = 1;
            end else if (kw == "wake") begin
                v = dec_val(arg);
                if (seen_wake || v < 0) begin
                    why = $sformatf("stim.txt line %0d: wake needs one cycle count, given once", lineno);
                    break;
                end
                wake_n = v;
                seen_wake = 1;
            end else if (kw == "chal") begin
                c = hex16_val(arg);
                if (c[64] !== 1'b1) begin
                    why = $sformatf("stim.txt line %0d: chal needs 16 hex digits", lineno);
                    break;
                end
                if (n_chal == MaxChal) begin
                    why = $sformatf("stim.txt line %0d: more than %0d challenges", lineno, MaxChal);
                    break;
                end
                chals[n_chal] = c[63:0];
                n_chal++;
            end else begin
                why = $sformatf("stim.txt line %0d: unknown keyword '%s'", lineno, kw);
                break;
            end
        end
        $fclose(fd);
        if (why == "" && n_chal == 0) why = "stim.txt: no chal line";
    endtask

    // ---- what the controller sampled ----
    realtime t_rise = 0.0;             // time of the last rising clk edge
    bit      rec_on = 1'b0;
    int      n_rec = 0;
    realtime rec_t [7];
    logic    rec_v [7];

    always @(posedge clk) t_rise = $realtime;

    always @(negedge clk)
        if (rec_on && u_ctrl.smp_q === 1'b1 && n_rec < 7) begin
            rec_t[n_rec] = t_rise;       // the edge that set smp_q registered the vote
            rec_v[n_rec] = u_ctrl.cmp_q;
            n_rec++;
        end

    // ---- sequencer ----
    initial begin
        string   why, votes, times;
        realtime t_start;
        int      n_wait;
        bit      tmo;

        read_stim(why);
        if (why != "") begin
            $display("BURRID error %s", why);
            $finish(0);
        end else begin
            sleep_r = (wake_n > 0);
            $display("BURRID config trim=%0d cal=%0d wake=%0d challenges=%0d",
                     trim_r, cal_r, wake_n, n_chal);
            #0.001 rst_n = 1'b0;         // after time 0, so that the flops see the falling edge

            for (int n = 1; n <= ((wake_n > RstCycles) ? wake_n : RstCycles) + 4; n++) begin
                @(posedge clk);
                if (n == RstCycles) rst_n <= 1'b1;
                if (n == wake_n)    sleep_r <= 1'b0;
            end

            for (int k = 0; k < n_chal; k++) begin
                start <= 1'b1;           // just after a rising edge
                chal  <= chals[k];
                @(posedge clk);          // the START edge
                t_start = $realtime;
                n_rec   = 0;
                rec_on  = 1'b1;
                start  <= 1'b0;
                n_wait  = 0;
                tmo     = 1'b0;
                forever begin
                    @(negedge clk);
                    if (valid === 1'b1 || err === 1'b1) break;
                    n_wait++;
                    if (n_wait >= TimeoutCyc) begin
                        tmo = 1'b1;
                        break;
                    end
                end
                rec_on = 1'b0;
                votes = "";
                times = "";
                for (int i = 0; i < 7; i++) begin
                    if (i < n_rec) begin
                        votes = {votes, rec_v[i] === 1'b1 ? "1" : (rec_v[i] === 1'b0 ? "0" : "x")};
                        times = {times, (i > 0) ? "," : "", $sformatf("%0.3f", rec_t[i])};
                    end else begin
                        votes = {votes, "-"};
                        times = {times, (i > 0) ? "," : "", "-"};
                    end
                end
                $display("BURRID k=%0d chal=%016h start_ns=%0.3f resp=%b valid=%b err=%b timeout=%0d votes=%s cmp_ns=%s",
                         k, chals[k], t_start, resp, valid, err, tmo, votes, times);
                repeat (2) @(posedge clk);
            end
            $display("BURRID done");
        end
    end

endmodule
