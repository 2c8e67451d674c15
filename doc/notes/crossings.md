# Burrid at the crossing corners

The locked corners pair slow transistors with slow passives and fast with fast, and put low supply with
slow and high supply with fast. The supply and temperature ranges (1.08 to 1.32 V, 0 to 70 C) also allow
the crossings below. Each block's shortest bench was run at every crossing with `make crossings`,
outside CI. Every bench and every row held at every crossing except the sleep bench at ss 1.08 V 0 C,
which finds no operating point at some supplies and is an open item.

## 1. Corners

The crossing corners are defined in `signoff/crossings/burrid_crossings.toml` and
`signoff/crossings/core_crossings.toml`, which include the project's own configurations. They are
listed below beside the locked corners that they cross. VDDD equals VDDA at every corner. The model
sections are the kit's (`mos_ss`, `mos_ff`, `res_bcs`, `res_wcs`, `cap_bcs`, `cap_wcs` in the corner
libraries of the ngspice models). No HBT is used, so the HBT corner only follows the passives.

| corner          | MOS | VDDA, VDDD | temp | res, cap | kind                                          |
|-----------------|-----|------------|------|----------|-----------------------------------------------|
| ss_cold         | ss  | 1.08 V     | 0 C  | wcs      | locked, slow and cold                         |
| ff_hot_low      | ff  | 1.08 V     | 70 C | bcs      | crossing, fast and hot at low supply          |
| ss_passive_fast | ss  | 1.08 V     | 0 C  | bcs      | crossing, slow transistors, fast passives     |
| ff_passive_slow | ff  | 1.32 V     | 70 C | wcs      | crossing, fast transistors, slow passives     |
| ss_hot          | ss  | 1.08 V     | 70 C | wcs      | locked, core bench only                       |

The passive crossings keep the supply and temperature of the locked corner with the same transistor
process (ss_cold and ff_hot), so that only the passives change. The benches of the macro already run at
ss_cold in CI where their rows have no corner list (wake, trim_span, dac_steps), and it is repeated here
for the rows that CI runs at one corner only. The core's own configuration runs ss_cold in CI but not
ss_hot, so its bench takes ss_hot in place of ss_cold.

## 2. Runs

The figures below come from `make crossings` started at commit d809abf, with the kickback capacitors on the
core (`make all`, then `tclsh tcl/crossings.tcl 3`: three runs side by side, one ngspice thread and one core
each, fixed seeds). A refactor of the session's halt pattern (commit 22c20b7, no change of behaviour, the
tcltest suite unchanged) was made while it ran. Each run is one signoff sim line, for example

    signoff sim signoff/crossings/burrid_crossings.toml trim --corner ss_cold -j 1 --out build/crossings/sim/trim.ss_cold --samples 2
    signoff sim signoff/crossings/core_crossings.toml core_decision --corner ss_hot -j 1 --out build/crossings/sim/core_decision.ss_hot

with the bench and corner of each table cell. The trim and arrays benches run seeds 1 and 2
(`--samples 2`); the others have no mismatch. A row is judged with its own limit at the crossing,
including rows that CI judges at one corner only. Each log is `build/crossings/BENCH.CORNER.txt`,
and `build/crossings/summary.txt` collects the rows. The first run of the crossings, at commit 4a55cae
before the capacitors, is kept where it differs (section 3.3).

The comparator core (tail, preamp, trim pair, latch) is extracted in every bench that holds it. The
arrays, bias, DAC, switches, level shifters and output latch are schematic, with estimated wire loads.
The arrays bench holds only the extracted tail, preamp and trim pair as the arrays' load.

## 3. Results

### 3.1 Trim

The production trim search followed by the residual-offset bisection gave the figures below (row
residual_offset, within +-1 mV; CI judges it at tt on 20 seeds).

| corner          | residual offset, seeds 1 and 2 | trim codes | limit         | result |
|-----------------|--------------------------------|------------|---------------|--------|
| ss_cold         | 0.17, 0.15 mV                  | 32, 32     | within +-1 mV | met    |
| ff_hot_low      | -0.13, 0.43 mV                 | 31, 32     | within +-1 mV | met    |
| ss_passive_fast | 0.37, 0.15 mV                  | 32, 32     | within +-1 mV | met    |
| ff_passive_slow | 0.39, 0.31 mV                  | 32, 32     | within +-1 mV | met    |

### 3.2 Arrays

The arrays bench gave the figures below for seeds 1 and 2. array_sigma is the mean of the two seeds,
the node and dV rows the worst seed. CI judges these rows at tt (40 seeds). The bench drives SEL
without kit buffers since commit 34bbc28, so seeds 1 and 2 are other dies than in the first run.

| corner          | array_sigma (min 4 mV) | arrays_node_a (150-450 mV) | arrays_node_b (150-450 mV) | arrays_dv_max (max 60 mV) | result |
|-----------------|------------------------|----------------------------|----------------------------|---------------------------|--------|
| ss_cold         | 4.35 mV                | 197.3 mV                   | 197.5 mV                   | 15.50 mV                  | met    |
| ff_hot_low      | 4.30 mV                | 174.5 mV                   | 174.2 mV                   | 15.33 mV                  | met    |
| ss_passive_fast | 4.35 mV                | 197.3 mV                   | 197.5 mV                   | 15.50 mV                  | met    |
| ff_passive_slow | 4.36 mV                | 221.8 mV                   | 221.2 mV                   | 15.61 mV                  | met    |

The arrays hold no resistor, so the passive corners move their figures by less than 1 uV.

### 3.3 Sleep

The sleep bench gave the current into VDDA less IREF below (rows idd_sleep and sleep_vddd, at most
150 nA; CI judges them at ff_hot). VDDD at 1.08 V and 1.32 V are the two points of sleep_vddd.

| corner          | idd_sleep          | sleep_vddd, VDDD 1.08 V | sleep_vddd, VDDD 1.32 V | limit       | result       |
|-----------------|--------------------|-------------------------|-------------------------|-------------|--------------|
| ss_cold         | no operating point | no operating point      | no operating point      | at most 150 | not measured |
| ff_hot_low      | 17.90 nA           | 17.90 nA                | 17.90 nA                | at most 150 | met          |
| ss_passive_fast | no operating point | no operating point      | 0.108 nA                | at most 150 | not measured |
| ff_passive_slow | 23.29 nA           | 23.29 nA                | 23.29 nA                | at most 150 | met          |

In the first run, before the capacitors, ss_cold read 0.108 nA at all three supplies and ss_passive_fast
failed only with VDDD at 1.32 V. The capacitors are the cause: the ss_cold deck of this run converges
(0.108 nA) when the two cap_cmim lines are deleted from its cells.spice, and fails with them, by hand in
ngspice with signoff's start-up file. The kit's cap_cmim adds a 55 mOhm resistor and one internal node a
capacitor on o1p and o1n, which in the sleep state carry pA currents with every tail off; why that stops
the operating point has not been found. The same deck with `.option rshunt` at 1e12, 1e14 and 1e15 Ohm
read 0.292 nA, no operating point and 0.108 nA. A shunt of 1 TOhm adds 0.18 nA of its own current and the
others only move which points converge, so none was kept. The wake deck, which starts from the sleep
state, carries rshunt 1e12 and converges at ss_cold. The case is listed in `signoff/pending`
(crossing-sleep-ss). The sleep rows themselves are judged at ff_hot, where the deck converges.

The first run's search for a deck mend at ss_passive_fast with VDDD at 1.32 V is kept below.

At ss_passive_fast with VDDD at 1.32 V, dynamic and true gmin stepping, source stepping and the
transient operating point all failed ("timestep too small"), with every node voltage NaN. The point is a
convergence failure, not a measured current. The same corner with VDDD at 1.08 V and ss_cold (wcs
passives) with VDDD at 1.32 V converge in dynamic gmin stepping, the first method tried. The failure follows the resistor corner,
because the same point with res bcs and cap wcs fails too and with res wcs and cap bcs it converges.
Copies of the failing deck were run by hand in ngspice with signoff's start-up file to find a mend local
to the deck. Their results are listed below.

| change to the deck                                      | point                             | result                          |
|---------------------------------------------------------|-----------------------------------|---------------------------------|
| none                                                    | ss_passive_fast, VDDD 1.32 V      | no operating point              |
| `.nodeset v(iref)=0.5` or `0.55`                        | ss_passive_fast, VDDD 1.32 V      | 0.108 nA                        |
| `.nodeset v(iref)=0.45`, `0.6` or `0.63`                | ss_passive_fast, VDDD 1.32 V      | no operating point              |
| IREF held by a 0.627 V source in place of the sink      | ss_passive_fast, VDDD 1.32 V      | no operating point              |
| a kit diode (dantenna) in series with the 1 uA sink     | ss_passive_fast, VDDD 1.32 V      | 0.108 nA, no other point tried  |
| `.option gmin=1e-13`                                    | ss_passive_fast, VDDD 1.32 V      | 0.108 nA                        |
| `.option gmin=1e-13`                                    | ss_passive_fast, VDDD 1.08 V      | no operating point              |
| `.option gmin=1e-13`                                    | ss_cold, VDDD 1.32 V              | no operating point              |
| `.option gmin=1e-13` and a nodeset of IREF at 0.45 or 0.63 V | ss_passive_fast, VDDD 1.32 V | no operating point              |

In the run with the nodeset at 0.5 V, IREF sits at 0.627 V, SLP and PBIAS at VDDA and SLPB at 0 V,
which is the expected sleep state. Each change only moved which points converge, so none was kept.

### 3.4 Wake

The wake bench gave the start-up times below (row wake, at most 12.8 us). The array nodes set the time
at the slow corners and VTRIM at the fast ones.

| corner          | settle  | node A  | node B  | VTRIM - VMID | PBIAS   | limit   | result |
|-----------------|---------|---------|---------|--------------|---------|---------|--------|
| ss_cold         | 3.76 us | 3.76 us | 3.66 us | 1.99 us      | 1.93 us | 12.8 us | met    |
| ff_hot_low      | 1.96 us | 1.96 us | 1.96 us | 1.92 us      | 0.38 us | 12.8 us | met    |
| ss_passive_fast | 3.69 us | 3.69 us | 3.69 us | 1.96 us      | 1.93 us | 12.8 us | met    |
| ff_passive_slow | 2.45 us | 1.93 us | 1.92 us | 2.45 us      | 0.36 us | 12.8 us | met    |

### 3.5 Noise

The noise bench (a .noise estimate) gave the input-referred noise below (row noise, at most 1.2 mV rms,
and noise_rhigh_shows, at least 1 nV/rtHz; CI judges both at ss_hot). The latch share is the bench's
stated estimate.

| corner          | vn_in        | preamp gain | latch share | rhigh load at 1 kHz | limits            | result |
|-----------------|--------------|-------------|-------------|---------------------|-------------------|--------|
| ss_cold         | 0.142 mV rms | 66.1        | 0.007 mV    | 657 nV/rtHz         | 1.2 mV, 1 nV/rtHz | met    |
| ff_hot_low      | 0.145 mV rms | 11.8        | 0.044 mV    | 203 nV/rtHz         | 1.2 mV, 1 nV/rtHz | met    |
| ss_passive_fast | 0.160 mV rms | 25.3        | 0.018 mV    | 300 nV/rtHz         | 1.2 mV, 1 nV/rtHz | met    |
| ff_passive_slow | 0.114 mV rms | 26.0        | 0.020 mV    | 369 nV/rtHz         | 1.2 mV, 1 nV/rtHz | met    |

Note that the preamplifier gain falls to 11.8 at ff_hot_low, against 66 at ss_cold, and the latch's
share of the noise rises with it.

### 3.6 Trim span and DAC steps

The trim_span and dac_steps benches gave the figures below (row trim_span, at least 25 mV; rows
dac_monotonic, above 0.001 mV, and dac_step_max, at most 1.2 mV).

| corner          | half span | code 0    | code 63  | smallest step | largest step | limits            | result |
|-----------------|-----------|-----------|----------|---------------|--------------|-------------------|--------|
| ss_cold         | 27.55 mV  | -28.38 mV | 27.55 mV | 0.809 mV      | 0.926 mV     | 25, 0.001, 1.2 mV | met    |
| ff_hot_low      | 29.17 mV  | -30.06 mV | 29.17 mV | 0.878 mV      | 0.970 mV     | 25, 0.001, 1.2 mV | met    |
| ss_passive_fast | 28.18 mV  | -29.08 mV | 28.18 mV | 0.825 mV      | 0.951 mV     | 25, 0.001, 1.2 mV | met    |
| ff_passive_slow | 34.27 mV  | -35.12 mV | 34.27 mV | 0.992 mV      | 1.153 mV     | 25, 0.001, 1.2 mV | met    |

The smallest margin of the crossings is the largest DAC step at ff_passive_slow, 0.047 mV under its
limit.

### 3.7 Comparator core

The core bench gave the decision times below (row core_decision_time, at most 30 ns, and
core_decision_sign, no wrong decision; extracted core alone).

| corner          | decision time | wrong | limit    | result |
|-----------------|---------------|-------|----------|--------|
| ss_hot          | 5.40 ns       | 0     | 30 ns, 0 | met    |
| ff_hot_low      | 3.04 ns       | 0     | 30 ns, 0 | met    |
| ss_passive_fast | 4.76 ns       | 0     | 30 ns, 0 | met    |
| ff_passive_slow | 2.18 ns       | 0     | 30 ns, 0 | met    |

## 4. Not run

The top bench (the whole macro with the controller, rows idd_active, function and dv_shift) was not run
at the crossings, because a run of it takes 7 to 8 minutes a seed with eight runs side by side. The
function rows are therefore shown only at the locked corners, in CI. The drift and arrays_drift benches
were not run either, because each sweeps supply and temperature itself; the drift row is already open at
tt. The model, model_check and logic bench around the model do not exist yet.

## 5. Run times

The wall time of each run, with three runs side by side, is given below; together they are 958 s. The trim
and arrays runs hold two seeds each.

| bench         | ss_cold | ff_hot_low | ss_passive_fast | ff_passive_slow | ss_hot |
|---------------|---------|------------|-----------------|-----------------|--------|
| trim          | 94 s    | 85 s       | 88 s            | 74 s            | -      |
| arrays        | 11 s    | 16 s       | 11 s            | 10 s            | -      |
| sleep         | 58 s    | 29 s       | 50 s            | 32 s            | -      |
| wake          | 26 s    | 25 s       | 27 s            | 23 s            | -      |
| noise         | 14 s    | 13 s       | 21 s            | 41 s            | -      |
| trim_span     | 16 s    | 34 s       | 16 s            | 33 s            | -      |
| dac_steps     | 24 s    | 14 s       | 13 s            | 13 s            | -      |
| core_decision | -       | 12 s       | 12 s            | 12 s            | 11 s   |

The arrays bench at ss and 0 C took about 6 minutes a seed in the first run; without the SEL buffers it
takes a few seconds (doc/notes/bench_buffer_pins.md).
