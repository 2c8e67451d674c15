*------------------------------------------------------------------------------
* burrid.sp  analog macro: arrays, comparator, trim DAC, shifters
*------------------------------------------------------------------------------
* the controller and its SEL and CMP_CLK drivers sit on VDDD outside this subcircuit
.subckt burrid vdda vssa vddd iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 cmp_clk trim0 trim1 trim2 trim3 trim4 trim5 cal sleep cmp

* level shifters from VDDD
xls_slp vddd vdda vssa sleep   slp   slpb   lvl_shift
xls_cal vddd vdda vssa cal     cal_a calb_a lvl_shift
xls_t0  vddd vdda vssa trim0   t0    t0b    lvl_shift
xls_t1  vddd vdda vssa trim1   t1    t1b    lvl_shift
xls_t2  vddd vdda vssa trim2   t2    t2b    lvl_shift
xls_t3  vddd vdda vssa trim3   t3    t3b    lvl_shift
xls_t4  vddd vdda vssa trim4   t4    t4b    lvl_shift
xls_t5  vddd vdda vssa trim5   t5    t5b    lvl_shift
xls_clk vddd vdda vssa cmp_clk clk_a clkb_a lvl_shift

* arrays
xarra vdda vssa slp nodea sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 puf_array
xarrb vdda vssa slp nodeb sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 puf_array

* input switches, bias, DAC, comparator
xcal  vdda vssa nodea nodeb cal_a calb_a inp inn cal_sw
xbias vdda vssa iref slp slpb pbias bias
xdac  vdda vssa slp t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b cal_a calb_a vtrim vmid trim_dac
xcmp  vdda vssa pbias slpb inp inn vtrim vmid clkb_a cmp comparator

* wire load estimate
cwip  inp   vssa 4f
cwin  inn   vssa 4f
cwvt  vtrim vssa 6f
cwvm  vmid  vssa 6f
.ends burrid
