`timescale 1ns/1ps
// ------------------------------------------------------------------------------
// burrid_replay.sv  controller sequence and CMP replay, Icarus alone
// ------------------------------------------------------------------------------

module burrid_replay;

    logic        clk = 1'b0;
    logic        cmp = 1'b0;
    logic [31:0] sel_hi, sel_lo;
    logic        cmp_clk;
    logic [5:0]  trim;
    logic        cal, sleep;

    burrid_digital u_dig (
        .clk(clk), .cmp(cmp), .sel_hi(sel_hi), .sel_lo(sel_lo), .cmp_clk(cmp_clk),
        .trim(trim), .cal(cal), .sleep(sleep)
    );

    // bench clock, rising every 100 ns from 100 ns
    initial begin
        #50;
        forever begin
            #50 clk = 1'b1;
            #50 clk = 1'b0;
        end
    end

    // run length
    real stop_ns;
    initial begin
        if (!$value$plusargs("stop_ns=%f", stop_ns) || stop_ns <= 0.0) begin
            $display("BURRID error replay: no +stop_ns");
            $finish(0);
        end
        #(stop_ns) $finish(0);
    end

    // output events
    int fe = 0;
    initial begin
        string path;
        if (!$value$plusargs("events=%s", path)) path = "events.txt";
        fe = $fopen(path, "w");
        if (fe == 0) begin
            $display("BURRID error replay: cannot write %s", path);
            $finish(0);
        end
    end

    always @(sel_hi, sel_lo, cmp_clk, trim, cal, sleep)
        if (fe != 0)
            $fdisplay(fe, "%0.3f %h %h %b %h %b %b", $realtime, sel_hi, sel_lo, cmp_clk, trim, cal, sleep);

    // CMP as the transistors answered: one "time_ns bit" line a change, times rising
    initial begin
        string   path, line;
        int      fd, lineno, nf, bit_value;
        real     t_ns, t_last;
        if ($value$plusargs("cmp=%s", path)) begin
            fd = $fopen(path, "r");
            if (fd == 0) begin
                $display("BURRID error replay: cannot open %s", path);
                $finish(0);
            end
            lineno = 0;
            t_last = 0.0;
            while ($fgets(line, fd) > 0) begin
                lineno++;
                nf = $sscanf(line, "%f %d", t_ns, bit_value);
                if (nf != 2 || t_ns < t_last || (bit_value != 0 && bit_value != 1)) begin
                    $display("BURRID error replay: %s line %0d is not 'time_ns bit' in rising time", path, lineno);
                    $finish(0);
                end
                #(t_ns - $realtime) cmp = bit_value[0];
                t_last = t_ns;
            end
            $fclose(fd);
        end
    end

endmodule
