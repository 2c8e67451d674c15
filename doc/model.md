# Burrid real-number model

The model (`model/burrid_model.sv`) answers challenges for one die from numbers that the transistor
benches measure on that die. It runs in Icarus beside the controller and takes the place of the arrays,
the comparator and the level shifters. Each equation below is a function of the model with the same
name.

## 1. Cell law

A cell is a stack of four diode-connected devices whose tap sits one device above ground. Its current
into the tap, with the tap at u and its open-circuit voltage E, is

    i(u) = I * (exp(x / a) - exp(-x / (3 a))),   x = u - E        (cell_current)

The first term is the device below the tap, the second the three above it, which share the swing. I is
the stack current and a the slope n Ut of the law. Every cell has its own E, I and a at each supply and
temperature point. A linear (Thevenin) cell was tried first and missed the transistors by 1.2 mV at
tt, because a closed challenge pulls a tap by some tens of millivolts from E.

## 2. Array node

A closed cell reaches its array node through its challenge switch, of resistance R at the point. The
node draws no current (the comparator's input and the idle calibration switch), so the currents of the
four closed cells add to zero. A tap at u under node voltage v obeys

    (v - u) / R = i(u)                                             (tap, by Newton)

and the node is the v at which the four taps' currents sum to zero (node, by Newton on v). The
difference of the two nodes is

    dV = V(A) - V(B)                                               (dv)

## 3. Comparator and votes

The comparator is its input-referred offset at the die's trim code, held from the production trim at
1.2 V and 27 C, plus noise. Vote n of a challenge (n = 1 to 7) decides 1 when

    dV + Vos + s * g0 + w * gn > 0                                  (vote_input)

where s is the noise below 1 MHz, common to the seven votes, w the noise of a single vote (the
preamplifier's part above 1 MHz and the latch's estimate, added in power), and g0 and gn standard normal
draws. RESP is 1 when four or more votes are 1 (majority). A draw is a hash (splitmix64) of the die's
seed, the cell set, the point, the challenge and n, turned Gaussian by Box-Muller (gauss), so the same
die, point and challenge always give the same votes.

## 4. Die file

A die file holds the numbers of one die, one record a line. It is written by the model bench and read
by the model's load task, which stops at any line it cannot read, a point given twice or missing, or a
cell set that is incomplete at a point.

| record | fields | unit |
|---|---|---|
| seed | S, the draws' key | - |
| point | index P, VDD, temperature, Vos, s, w, R | V, C, V, V, V, Ohm |
| cell | P, set (0 the die, 1 its partner), cell k (0 to 31 array A, 32 to 63 array B), E, I, a | V, A, V |

Set 0 is given at every point and set 1 at the reference point 0 (1.2 V, 27 C), where the inter-die
distance is taken.

## 5. Where the numbers come from

The following table lists each parameter with the measurement that gives it. Every measurement runs on
the netlists that signoff supplies, at the bench's process corner and mismatch seed.

| parameter | measurement | code |
|---|---|---|
| E, I, a | a small test current on every tap, swept over seven steps of about 6 mV a step with the switches open, then a least-squares fit of the law (the fit fails above 2% of the peak current in residual) | tcl/cells.tcl, cells::measure |
| R | every switch closed, the taps and nodes at the operating point, weighted least squares of (v - u) / R = i(u) | cells::switch_resistance |
| Vos | the production trim on the offset bench's decks at 1.2 V 27 C, then the flip of the comparator at the held code at each point, 20 uV resolution | tcl/offset_bench.tcl, offset::drift_die |
| s, w | one .noise run at the held code at each point, integrated up to 1 MHz and over 1 Hz to 10 GHz, over the gain at 1 Hz; the latch's share from 4kT n / (gm t) with gm 100 uS, t 1 ns and n 1.4 | offset::noise |

## 6. Benches

The model_check bench compares the model's dV with the transistors' for the 256 fixed challenges at
1.2 V 27 C of its corner, from parameters measured in the same run, and prints the largest difference
(model_check.dv_error_mv). The model bench measures a die and its partner at the nine points, writes the
die file, answers the 256 challenges through the controller at every point (tb/digital/model_run.sv)
and prints the intra- and inter-die distances (model.intra_hd_pct, model.inter_hd) with uniformity,
the trim code, the offset drift (model.vos_shift_mv) and the noise at each point. The logic bench
checks the controller against the model's own majority (tb/digital/logic_tb.sv). `make hd-record`
answers 4096 challenges from the die files that the model bench left (tb/digital/model_answer.sv,
tcl/hd_record.tcl).
