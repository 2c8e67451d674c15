`timescale 1ns/1ps
//------------------------------------------------------------------------------
// burrid_model.sv  real-number model of the analog macro
//------------------------------------------------------------------------------

module burrid_model #(
    parameter int  NPOINTS  = 9,      // supply and temperature points in a die file
    parameter int  NSETS    = 2,      // cell sets: 0 the die, 1 its partner
    parameter real T_DECIDE = 5.0     // ns from CMP_CLK rising to a settled CMP
) (
    input  logic [63:0] sel,          // cell switches, 1 = closed
    input  logic        cmp_clk,      // rising edge: one comparison
    input  int          point,        // condition, an index into the die file
    input  int          set,          // which die's arrays answer
    output logic        cmp
);

    //--------------------------------------------------------------------------
    // Parameters of a die
    //--------------------------------------------------------------------------

    // cells: E (open-circuit tap voltage), I (stack current), a (n Ut of the law)
    real cell_e [NPOINTS][NSETS][64];
    real cell_i [NPOINTS][NSETS][64];
    real cell_a [NPOINTS][NSETS][64];
    // comparator and switches at each point
    real vos    [NPOINTS];            // input offset at the die's trimmed code
    real slow   [NPOINTS];            // noise below 1 MHz, common to the seven votes (rms)
    real white  [NPOINTS];            // noise of each vote (rms)
    real rsw    [NPOINTS];            // challenge switch on-resistance
    longint unsigned seed;
    bit    have_set [NPOINTS][NSETS]; // a set's 64 cells given at a point
    bit    loaded = 1'b0;

    // Reads a die file: "seed S", then "point P VDD TEMP VOS SLOW WHITE RSW" and
    // "cell P SET K E I A" lines; '#' lines and empty lines are skipped. Every
    // point must be given once, with set 0's 64 cells; another set's cells are
    // given at a point all 64 or none, each cell once.
    task automatic load(input string path);
        int    fd, lineno, n, p, s, k, filled;
        string line, word;
        real   v1, v2, v3, v4, v5, v6;
        longint unsigned sd;
        bit    have_seed;
        bit    seen_point [NPOINTS];
        bit    seen_cell  [NPOINTS][NSETS][64];
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "burrid_model: cannot open %s", path);
        foreach (seen_point[i]) seen_point[i] = 1'b0;
        foreach (seen_cell[i, j, m]) seen_cell[i][j][m] = 1'b0;
        have_seed = 1'b0;
        lineno = 0;
        while ($fgets(line, fd) > 0) begin
            lineno++;
            if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#") continue;
            if (word == "seed") begin
                if ($sscanf(line, "%s %d", word, sd) != 2)
                    $fatal(1, "burrid_model: %s line %0d: bad seed line", path, lineno);
                seed = sd;
                have_seed = 1'b1;
            end else if (word == "point") begin
                n = $sscanf(line, "%s %d %f %f %f %f %f %f", word, p, v1, v2, v3, v4, v5, v6);
                if (n != 8 || p < 0 || p >= NPOINTS || seen_point[p] || v4 < 0.0 || v5 < 0.0 || v6 <= 0.0)
                    $fatal(1, "burrid_model: %s line %0d: bad point line", path, lineno);
                vos[p]   = v3;
                slow[p]  = v4;
                white[p] = v5;
                rsw[p]   = v6;
                seen_point[p] = 1'b1;
            end else if (word == "cell") begin
                n = $sscanf(line, "%s %d %d %d %f %f %f", word, p, s, k, v1, v2, v3);
                if (n != 7 || p < 0 || p >= NPOINTS || s < 0 || s >= NSETS || k < 0 || k > 63
                        || seen_cell[p][s][k] || v2 <= 0.0 || v3 <= 0.0)
                    $fatal(1, "burrid_model: %s line %0d: bad cell line", path, lineno);
                cell_e[p][s][k] = v1;
                cell_i[p][s][k] = v2;
                cell_a[p][s][k] = v3;
                seen_cell[p][s][k] = 1'b1;
            end else begin
                $fatal(1, "burrid_model: %s line %0d: unknown record '%s'", path, lineno, word);
            end
        end
        $fclose(fd);
        foreach (seen_point[i])
            if (!seen_point[i]) $fatal(1, "burrid_model: %s has no point %0d", path, i);
        if (!have_seed) $fatal(1, "burrid_model: %s: no seed line", path);
        for (int i = 0; i < NPOINTS; i++)
            for (int j = 0; j < NSETS; j++) begin
                filled = 0;
                for (int m = 0; m < 64; m++) filled += seen_cell[i][j][m];
                if (filled != 64 && (filled != 0 || j == 0))
                    $fatal(1, "burrid_model: %s: point %0d set %0d: %0d of 64 cells given", path, i, j, filled);
                have_set[i][j] = (filled == 64);
            end
        loaded = 1'b1;
    endtask

    //--------------------------------------------------------------------------
    // Array node
    //--------------------------------------------------------------------------

    // current into cell k from its tap at u: i = I (exp(x / a) - exp(-x / (3 a))), x = u - E
    function automatic real cell_current(input int p, input int s, input int k, input real u);
        real x = u - cell_e[p][s][k];
        real a = cell_a[p][s][k];
        return cell_i[p][s][k] * ($exp(x / a) - $exp(-x / (3.0 * a)));
    endfunction

    function automatic real cell_slope(input int p, input int s, input int k, input real u);
        real x = u - cell_e[p][s][k];
        real a = cell_a[p][s][k];
        return cell_i[p][s][k] * ($exp(x / a) / a + $exp(-x / (3.0 * a)) / (3.0 * a));
    endfunction

    // tap voltage of cell k when its switch ties it to a node at v: (v - u) / R = i(u)
    function automatic real tap(input int p, input int s, input int k, input real v);
        real u = v;
        real step;
        for (int it = 0; it < 40; it++) begin
            step = (cell_current(p, s, k, u) - (v - u) / rsw[p]) / (cell_slope(p, s, k, u) + 1.0 / rsw[p]);
            u = u - step;
            if (step < 1e-12 && step > -1e-12) return u;
        end
        $fatal(1, "burrid_model: tap of cell %0d did not converge at %g V", k, v);
        return u;
    endfunction

    // node voltage of the closed cells of one array (half 0: A, bits 31:0; 1: B, 63:32): the sum of
    // the cells' currents is zero. A node with no closed cell reads 0 V.
    function automatic real node(input int p, input int s, input logic [63:0] closed, input int half);
        real v = 0.0;
        real f, df, u, g, step;
        int  count = 0;
        for (int j = 0; j < 32; j++)
            if (closed[32 * half + j]) begin
                v += cell_e[p][s][32 * half + j];
                count++;
            end
        if (count == 0) return 0.0;
        v = v / count;
        for (int it = 0; it < 40; it++) begin
            f  = 0.0;
            df = 0.0;
            for (int j = 0; j < 32; j++)
                if (closed[32 * half + j]) begin
                    u  = tap(p, s, 32 * half + j, v);
                    g  = cell_slope(p, s, 32 * half + j, u);
                    f  += cell_current(p, s, 32 * half + j, u);
                    df += g / (1.0 + g * rsw[p]);
                end
            step = f / df;
            v = v - step;
            if (step < 1e-12 && step > -1e-12) return v;
        end
        $fatal(1, "burrid_model: node did not converge");
        return v;
    endfunction

    function automatic real dv(input int p, input int s, input logic [63:0] closed);
        if (!have_set[p][s]) $fatal(1, "burrid_model: the die file gives no set %0d at point %0d", s, p);
        return node(p, s, closed, 0) - node(p, s, closed, 1);
    endfunction

    //--------------------------------------------------------------------------
    // Noise
    //--------------------------------------------------------------------------

    // splitmix64 finaliser
    function automatic longint unsigned mix(input longint unsigned x);
        x = x + 64'h9E3779B97F4A7C15;
        x = (x ^ (x >> 30)) * 64'hBF58476D1CE4E5B9;
        x = (x ^ (x >> 27)) * 64'h94D049BB133111EB;
        return x ^ (x >> 31);
    endfunction

    // uniform in (0, 1) from 53 bits
    function automatic real uniform(input longint unsigned x);
        return (real'(x >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // standard normal draw for a die, set, point, challenge and draw index (0: slow, 1 to 7: votes),
    // by Box-Muller; the same key always gives the same draw
    function automatic real gauss(input int s, input int p, input logic [63:0] chal, input int index);
        longint unsigned key;
        real u1, u2;
        key = mix(seed ^ mix(chal ^ mix({32'(s), 16'(p), 16'(index)})));
        u1  = uniform(mix(key));
        u2  = uniform(mix(key ^ 64'h5851F42D4C957F2D));
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    //--------------------------------------------------------------------------
    // Comparisons
    //--------------------------------------------------------------------------

    // input of vote n (1 to 7) of a challenge whose dV is known
    function automatic real vote_input(input int p, input int s, input logic [63:0] chal, input real d,
                                       input int n);
        return d + vos[p] + slow[p] * gauss(s, p, chal, 0) + white[p] * gauss(s, p, chal, n);
    endfunction

    // the response that a majority of seven gives, for benches that check the controller
    function automatic bit majority(input int p, input int s, input logic [63:0] chal);
        real d = dv(p, s, chal);
        int  ones = 0;
        for (int n = 1; n <= 7; n++) ones += (vote_input(p, s, chal, d, n) > 0.0);
        return ones >= 4;
    endfunction

    // dV is solved once a challenge: votes are counted from the last change of SEL, point or set
    logic [63:0] last_sel = '0;
    int          last_point = -1;
    int          last_set = -1;
    int          vote = 0;
    real         last_dv = 0.0;

    initial cmp = 1'b0;

    always @(posedge cmp_clk) begin
        bit d;
        if (!loaded) $fatal(1, "burrid_model: a comparison before a die file was loaded");
        if (point < 0 || point >= NPOINTS || set < 0 || set >= NSETS)
            $fatal(1, "burrid_model: no point %0d or set %0d", point, set);
        if (sel !== last_sel || point != last_point || set != last_set) begin
            last_sel   = sel;
            last_point = point;
            last_set   = set;
            last_dv    = dv(point, set, sel);
            vote       = 0;
        end
        vote++;
        d = vote_input(point, set, sel, last_dv, vote) > 0.0;
        cmp <= #(T_DECIDE) d;
    end

endmodule
