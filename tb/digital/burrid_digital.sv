`timescale 1ns/1ps
// burrid_digital: the digital side of the transistor top bench, run inside ngspice by d_cosim.
// It holds the controller (rtl/burrid_ctrl.sv) and a stimulus sequencer that plays stim.txt.
//
// ---- How d_cosim (simulation="ivlng") maps the bit lists to the ports ----
// Source read: ngspice src/xspice/verilog/vpi.c and icarus_shim.c (public repository imr/ngspice);
// mapping measured on this machine (ngspice-45, Icarus 13) with a small module of a 64-bit, two
// 32-bit, a 4-bit and a 1-bit output.
//   * The top module (the only root: build with -s burrid_digital) is scanned in port-list order.
//     Inputs fill the instance's first [ ] list, outputs the second, each in port-list order.
//   * A bus takes as many list positions as it has bits, most significant bit first: for
//     `output [5:0] trim` the six list entries are trim[5], trim[4], ..., trim[0].
//   * A port wider than 32 bits is garbled (the shim keeps each port in one 32-bit VPI vector
//     word; a 64-bit output showed bit 31 at the position of bit 63 and lost bits 0 and 62).
//     So SEL leaves as two 32-bit ports, sel_hi = SEL[63:32] (array B) then sel_lo = SEL[31:0]
//     (array A): the 64 list entries still read SEL[63], SEL[62], ..., SEL[0].
//   * Inputs start at 0 in the digital model until the first bridge event.
//   * Outputs reach ngspice after d_cosim's `delay` parameter (default 1 ns).
// So the instance reads:
//   adig [clk cmp]
//   +    [sel63 ... sel32 sel31 ... sel0 cmp_clk trim5 trim4 trim3 trim2 trim1 trim0 cal sleep] dig
//   .model dig d_cosim simulation="ivlng" sim_args=["burrid_digital.vvp"]
// (73 output entries: 64 SEL, CMP_CLK, 6 TRIM, CAL, SLEEP.) Other facts measured here:
// the module needs a `timescale; one VVP image runs once per ngspice process (a second `tran`
// fails), so each evaluation is one batch run; $display reaches ngspice's stdout; ngspice lowers
// the case of a sim_args path.
//
// ---- stim.txt (read from the current folder, the run folder) ----
// One statement a line; '#' starts a comment; blank lines are skipped; keywords in lower case:
//   trim N       trim code 0..63, held for the whole run (default 32)
//   cal B        0 or 1, held for the whole run (default 0)
//   wake N       SLEEP high for the first N clk cycles (default 0: SLEEP low from the start)
//   chal H       a challenge, exactly 16 hex digits, SEL[63:0] bit order (MSB first); 1 to 64
//                lines, played in order. A challenge that the controller must refuse is allowed:
//                its line then reports err=1.
// Each of trim, cal, wake at most once. Anything else (unknown keyword, missing or extra field,
// bad digit, out of range, no or more than 64 challenges, no file) prints one line starting
// "BURRID error" and calls $finish. VVP then stops, ngspice's transient carries on with the
// digital outputs frozen, and "BURRID done" never appears: the caller must fail the run.
//
// ---- Sequence ----
// RST_N low for the first 4 clk cycles; SLEEP as `wake` says. The first START is driven 4 cycles
// after both are gone (the controller releases them through two flops). For each challenge k
// (k = 0, 1, ...): START high for one cycle; the START edge is the rising clk edge that samples
// it. Then wait, reading the outputs at falling edges, for VALID or ERR, at most 400 cycles from
// the START edge (then timeout=1); print the line; two idle cycles; next challenge.
//
// ---- Printed lines ----
//   BURRID config trim=<n> cal=<b> wake=<n> challenges=<n>
//   BURRID k=<index> chal=<hex16> start_ns=<t> resp=<0|1> valid=<0|1> err=<0|1> timeout=<0|1> votes=<7 chars> cmp_ns=<t1>,...,<t7>
//   BURRID done
//   BURRID error <reason>
// Times are simulation times in ns with 3 decimals (ps resolution). chal is lower-case hex.
// votes and cmp_ns come from the controller's own registers: each time its sample flag (smp_q)
// is set, the vote it registered (cmp_q) and the time of the rising edge that registered it. A
// vote not taken (refused, aborted, timed out) prints '-' in votes and in cmp_ns.
// resp, valid and err are the controller's outputs when the wait ends.

module burrid_digital (
    input  logic        clk,       // 10 MHz bench clock, through an adc_bridge
    input  logic        cmp,       // comparator decision, through an adc_bridge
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
    // Every output starts at 0, the value that d_cosim assumes before the first change it sees: a value
    // given here at declaration reaches the shim before it watches the port, so ngspice never sees it.
    // (A first cut declared trim_r = 32: "trim 32" then left TRIM at 0 in the transistors, code 0, while
    // every other code arrived; doc/notes/cosim_initial_value.md.) The default code is set in read_stim.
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
        trim_r = 6'd32;                // the default code, set at time 0 so that d_cosim passes it on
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
