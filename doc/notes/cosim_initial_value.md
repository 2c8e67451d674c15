# Trim code 32 never reached the transistors

**Seen:** the top bench at ss_cold (`signoff sim signoff/burrid.toml top --corner ss_cold --samples 2`,
schematic) found seed 2 wrong on 13 of 14 judged challenges: RESP 0 with dV up to +10 mV. A shortened copy
of that run showed VTRIM 47 mV below VMID with the sequencer's TRIM at 32: the DAC sat at code 0, and the
VDDD pin trim5 read 0 V from the start.

**Cause:** the digital sequencer (tb/digital/burrid_digital.sv) declared `trim_r = 6'd32`. A declaration's
value is in place before d_cosim's Icarus shim starts watching the ports, and the shim takes every output
as 0 until it sees a change. "trim 32" in stim.txt then changed nothing, so ngspice kept TRIM at 0. Every
other code changed the value at time 0 and arrived. The trim search read code 32 as code 0 each time
(always RESP = 0), which is harmless when the die's code is 32 or more and wrong below; seed 2 at
ss_cold landed on 32 and then answered every challenge at code 0.

**Fix:** every output of the sequencer is declared 0; the default code 32 is set in read_stim, at time 0,
so the shim sees it change. The other outputs (CAL, SLEEP, SEL, CMP_CLK) were already declared or reset to
0. The top bench results in the README are from runs after the fix.
