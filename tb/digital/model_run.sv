`timescale 1ns/1ps
//------------------------------------------------------------------------------
// model_run.sv  controller and model answering a challenge list
//------------------------------------------------------------------------------

module model_run;

    localparam int NPOINTS = 9;
    localparam int MAXCHAL = 4096;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        sleep = 1'b0;
    logic [63:0] chal = '0;
    logic [63:0] sel;
    logic        cmp, cmp_clk, resp, valid, err, busy;
    int          point = 0;
    int          set = 0;

    burrid_ctrl u_ctrl (
        .clk(clk), .rst_n(rst_n), .start(start), .chal(chal), .sleep(sleep), .cmp(cmp),
        .sel(sel), .cmp_clk(cmp_clk), .resp(resp), .valid(valid), .err(err), .busy(busy)
    );

    burrid_model #(.NPOINTS(NPOINTS)) u_model (
        .sel(sel), .cmp_clk(cmp_clk), .point(point), .set(set), .cmp(cmp)
    );

    always #50 clk = ~clk;

    logic [63:0] words [MAXCHAL];
    int          nwords;

    // challenge list: one hex word a line, '#' lines skipped
    task automatic read_challenges(input string path);
        int          fd;
        string       line;
        logic [63:0] w;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model_run: cannot open %s", path);
        nwords = 0;
        while ($fgets(line, fd) > 0) begin
            if (line.len() == 0 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%h", w) != 1) $fatal(1, "model_run: bad challenge line '%s'", line);
            if (nwords == MAXCHAL) $fatal(1, "model_run: more than %0d challenges", MAXCHAL);
            words[nwords++] = w;
        end
        $fclose(fd);
        if (nwords == 0) $fatal(1, "model_run: no challenges in %s", path);
    endtask

    // one evaluation through the controller; inputs move at falling edges
    task automatic evaluate(input logic [63:0] word, output bit bit_out);
        int cycles = 0;
        @(negedge clk);
        chal  = word;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        while (!valid) begin
            @(negedge clk);
            if (++cycles > 200) $fatal(1, "model_run: no VALID within 200 cycles");
        end
        if (err) $fatal(1, "model_run: ERR after challenge %h", word);
        bit_out = resp;
    endtask

    // Each line of the output: set, point and the responses, challenge 0 first. The die answers at
    // every point, its partner at the reference point (index 0).
    initial begin
        string die_path, chal_path, out_path;
        int    fo;
        bit    b;
        string bits;
        if (!$value$plusargs("die=%s", die_path)) $fatal(1, "model_run: no +die");
        if (!$value$plusargs("chal=%s", chal_path)) $fatal(1, "model_run: no +chal");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_run: no +out");
        u_model.load(die_path);
        read_challenges(chal_path);
        fo = $fopen(out_path, "w");
        if (fo == 0) $fatal(1, "model_run: cannot write %s", out_path);

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        for (int run = 0; run <= NPOINTS; run++) begin
            set   = (run == NPOINTS) ? 1 : 0;
            point = (run == NPOINTS) ? 0 : run;
            bits  = "";
            for (int c = 0; c < nwords; c++) begin
                evaluate(words[c], b);
                bits = {bits, b ? "1" : "0"};
            end
            $fdisplay(fo, "%0d %0d %s", set, point, bits);
        end
        $fclose(fo);
        $display("model_run: %0d challenges, %0d points and the partner", nwords, NPOINTS);
        $finish(0);
    end

endmodule
