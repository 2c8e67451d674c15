* burrid (parent, wiring only): the analog macro. Two arrays of 32 cells, the input switches, the bias, the
* comparator, the trim DAC and the level shifters from the logic supply. The controller and its SEL and CMP_CLK
* drivers are on VDDD outside this subcircuit (the benches wrap it with them).
* Ports: vdda vssa vddd      supplies (vddd feeds only the level shifters' input inverters here; VSSD is the
*                            controller's ground, outside this subcircuit, joined to VSSA in the substrate)
*        iref                the bench reference current leaves here (1 uA), also in sleep
*        sel0..sel63         challenge switches, VDDD level: 0..31 array A, 32..63 array B
*        cmp_clk             comparator clock, VDDD level (high = evaluate)
*        trim0..trim5        trim code (trim5 the MSB), VDDD level
*        cal                 ties INN to node A and lowers the correction by half a step
*        sleep               headers, bias, tails and DAC off; latch held in reset
*        cmp                 the decision, VDDA level (1 when V(A) - V(B) + Vos + K > 0)
.subckt burrid vdda vssa vddd iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 cmp_clk trim0 trim1 trim2 trim3 trim4 trim5 cal sleep cmp
* level shifters: SLEEP, CAL, TRIM[5:0] and CMP_CLK cross from VDDD to VDDA (design review R7)
xls_slp vddd vdda vssa sleep slp slpb lvl_shift
xls_cal vddd vdda vssa cal cal_a calb_a lvl_shift
xls_t0 vddd vdda vssa trim0 t0 t0b lvl_shift
xls_t1 vddd vdda vssa trim1 t1 t1b lvl_shift
xls_t2 vddd vdda vssa trim2 t2 t2b lvl_shift
xls_t3 vddd vdda vssa trim3 t3 t3b lvl_shift
xls_t4 vddd vdda vssa trim4 t4 t4b lvl_shift
xls_t5 vddd vdda vssa trim5 t5 t5b lvl_shift
xls_clk vddd vdda vssa cmp_clk clk_a clkb_a lvl_shift
* arrays: SEL[31:0] on array A, SEL[63:32] on array B
xarra vdda vssa slp nodea sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 puf_array
xarrb vdda vssa slp nodeb sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 puf_array
xcal vdda vssa nodea nodeb cal_a calb_a inp inn cal_sw
xbias vdda vssa iref slp slpb pbias bias
xdac vdda vssa slp t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b cal_a calb_a vtrim vmid trim_dac
* in sleep the latch is held in reset: the clock shifter's complement is forced high by SLEEP in the controller
* (CMP_CLK low), and the tails are off through PBIAS
xcmp vdda vssa pbias slpb inp inn vtrim vmid clkb_a cmp comparator
* wire load estimate: INP and INN from the switches to the preamplifier, about 30 um each
cwip inp vssa 4f
cwin inn vssa 4f
* wire load estimate: VTRIM and VMID from the DAC to the trim pair, about 50 um each
cwvt vtrim vssa 6f
cwvm vmid vssa 6f
.ends burrid
