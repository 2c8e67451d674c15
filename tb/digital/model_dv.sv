`timescale 1ns/1ps
//------------------------------------------------------------------------------
// model_dv.sv  the model's dV for a challenge list
//------------------------------------------------------------------------------

module model_dv;

    logic [63:0] sel = '0;
    logic        cmp_clk = 1'b0;
    logic        cmp;

    burrid_model #(.NPOINTS(1), .NSETS(1)) u_model (
        .sel(sel), .cmp_clk(cmp_clk), .point(0), .set(0), .cmp(cmp)
    );

    // one "index dV" line a challenge, dV in volts
    initial begin
        string       die_path, chal_path, out_path, line;
        int          fd, fo, n;
        logic [63:0] word;
        if (!$value$plusargs("die=%s", die_path)) $fatal(1, "model_dv: no +die");
        if (!$value$plusargs("chal=%s", chal_path)) $fatal(1, "model_dv: no +chal");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_dv: no +out");
        u_model.load(die_path);
        fd = $fopen(chal_path, "r");
        if (fd == 0) $fatal(1, "model_dv: cannot open %s", chal_path);
        fo = $fopen(out_path, "w");
        if (fo == 0) $fatal(1, "model_dv: cannot write %s", out_path);
        n = 0;
        while ($fgets(line, fd) > 0) begin
            if (line.len() == 0 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%h", word) != 1) $fatal(1, "model_dv: bad challenge line '%s'", line);
            $fdisplay(fo, "%0d %.9e", n, u_model.dv(0, 0, word));
            n++;
        end
        $fclose(fd);
        $fclose(fo);
        $display("model_dv: %0d challenges", n);
        $finish(0);
    end

endmodule
