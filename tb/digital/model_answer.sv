`timescale 1ns/1ps
//------------------------------------------------------------------------------
// model_answer.sv  the model's majority for a long challenge list, no controller
//------------------------------------------------------------------------------

module model_answer;

    localparam int NPOINTS = 9;
    localparam int MAXCHAL = 65536;

    logic [63:0] sel = '0;
    logic        cmp_clk = 1'b0;
    logic        cmp;

    burrid_model #(.NPOINTS(NPOINTS)) u_model (
        .sel(sel), .cmp_clk(cmp_clk), .point(0), .set(0), .cmp(cmp)
    );

    logic [63:0] words [MAXCHAL];
    int          nwords;

    // challenge list: one hex word a line, '#' lines skipped
    task automatic read_challenges(input string path);
        int          fd;
        string       line;
        logic [63:0] w;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model_answer: cannot open %s", path);
        nwords = 0;
        while ($fgets(line, fd) > 0) begin
            if (line.len() == 0 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%h", w) != 1) $fatal(1, "model_answer: bad challenge line '%s'", line);
            if (nwords == MAXCHAL) $fatal(1, "model_answer: more than %0d challenges", MAXCHAL);
            words[nwords++] = w;
        end
        $fclose(fd);
        if (nwords == 0) $fatal(1, "model_answer: no challenges in %s", path);
    endtask

    // Output as model_run's: set, point and the responses, challenge 0 first; the die at every point,
    // its partner at the reference point (index 0). Each bit is burrid_model's majority of seven, the
    // response that the logic bench checks the controller against.
    initial begin
        string die_path, chal_path, out_path;
        int    fo, s, p;
        string bits;
        if (!$value$plusargs("die=%s", die_path)) $fatal(1, "model_answer: no +die");
        if (!$value$plusargs("chal=%s", chal_path)) $fatal(1, "model_answer: no +chal");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_answer: no +out");
        u_model.load(die_path);
        read_challenges(chal_path);
        fo = $fopen(out_path, "w");
        if (fo == 0) $fatal(1, "model_answer: cannot write %s", out_path);
        for (int run = 0; run <= NPOINTS; run++) begin
            s = (run == NPOINTS) ? 1 : 0;
            p = (run == NPOINTS) ? 0 : run;
            bits = "";
            for (int c = 0; c < nwords; c++)
                bits = {bits, u_model.majority(p, s, words[c]) ? "1" : "0"};
            $fdisplay(fo, "%0d %0d %s", s, p, bits);
        end
        $fclose(fo);
        $display("model_answer: %0d challenges, %0d points and the partner", nwords, NPOINTS);
        $finish(0);
    end

endmodule
