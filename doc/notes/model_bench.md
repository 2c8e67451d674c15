# Model bench: method and run time

## 1. What a run does

A run of `tcl/model_bench.tcl` measures one die and its partner and answers the 256 fixed challenges
from the model. It opens three ngspice sessions on the netlists that signoff supplies.

1. The cells deck (`cells.sp`, the die's two arrays) at the nine points: every cell's law and the switch
   resistance (tcl/cells.tcl).
2. The partner deck (`cells_partner.sp`, the die's arrays and then the partner's) at 1.2 V 27 C only.
   The partner's arrays follow the die's in the netlist, so the die's draw the same mismatch in both
   decks, and the run stops when a die cell's tap differs by more than 1 uV between them.
3. The offset bench's three decks (full, reduced and held, tcl/offset_bench.tcl): the production trim at
   1.2 V 27 C on the reduced deck, the flip at the held code at each point on the held deck, where the
   trim DAC's outputs are stand-ins set from the full deck (offset::drift_die, the drift bench's method;
   doc/notes/offset_method.md), and one noise run a point at the point's flip.

It then writes `die.txt`, compiles the controller with the model and `tb/digital/model_run.sv`, answers
the challenges at every point and the partner's at the reference, and prints the figures. `model_s` is
the time of the run.

## 2. Time

The first working version took 143.5 and 193.7 s a run at tt (signoff sim model --corner tt --samples 2
-j 2, seeds 2 and 1; ngspice wall time split by analysis in a copy of the bench run alone on seed 2:
142 s). Two changes were kept.

| change | saving on seed 2 at tt | figures |
|---|---|---|
| one noise run a point, the gain and both bands taken from its spectra, in place of an .ac run and two .noise runs | about 25 s (a point's noise 3.4 s to 1.0 s) | noise moved by at most 0.0001 mV (the band integral agrees with ngspice's onoise_total within 0.03%) |
| the partner's arrays measured at the reference only, the die's at the nine points in a deck of two arrays | about 10 s (cells 23 to 39 s down to 16 s) | every printed figure of seed 2 the same |

The run of seed 2 alone then took 124 s: 40 comparator transients 61 s (the reduced deck about 1.5 s a
comparison, of which 0.7 s is the operating point; the full deck 6.7 s, four of them for the code and
flip checks), 31 DC analyses 25 s, 9 noise runs 18 s, operating points, alters and the rest 12 s, and
Icarus 6 s. The architecture's 30 s a run is not met (pending key runtime-model). The offset at nine
points by transient bisection is most of it, and the preamplifier's share of it could be taken from a DC
balance, which needs a comparison bench on the same dies before it can stand.

The held and reduced decks now start from their own operating point at 1.2 V and 27 C
(doc/notes/offset_method.md, section 7), which takes the gmin stepping out of their transients. On the
same ten dies a corner (extracted core, `signoff sim signoff/burrid.toml model --corner C --samples 10
-j 2` of 08b4fb1 and of the change, section 7 of that note) and with every printed figure unchanged, a run took 145 to 173 s at tt against
180 to 209 s before, and 148 to 194 s at ff_hot against 155 to 209 s (both side by side with other
work, so the saving is rough). In a copy of the bench with each batch timed (seed 2 at tt), the held
deck's 43 transients took 31 s against 51 s. In the CI run of 00d88fe a run took 103 to 203 s (126 to
219 s in that of 13f5c2b).

## 3. Noise from one run

ngspice writes the output density of the .noise run (plot noise1) and its integral over the whole band
(plot noise2). The bench writes the density with wrdata and integrates it itself, the density a power of
frequency between points as ngspice does, up to 1 MHz and over the whole band. The whole-band integral
must agree with onoise_total within 0.5%, else the run fails. The gain is the ratio of the output and
input densities at 1 Hz, which is the .ac gain that the bench took before (29.262 both ways on seed 2 at
tt).

## 4. A comparison that stops on a too small time step

In the CI run of 3c01dd2 the model bench failed on one die of 120: ss_hot sample 17, at 1.08 V 0 C,
in the bisection of the flip on the reduced deck ("Timestep too small; time = 1.78e-08 ... trouble with
node iref"). That voided the intra_hd, inter_hd and drift_hot rows at ss_hot.

- Reproduced: the same seed run by hand on that run's netlist (a copy of `signoff sim signoff/burrid.toml
  model --corner ss_hot --samples 2` with `.option seed=17`) stops at the same time and node, batch 142.
- Cause: ngspice's step control gives up at node iref 7.8 ns after the clock's rising edge, at that
  one code and step; the steps before it in the same bisection ran. Why the circuit is stiff there was
  not looked into further.
- Fix: `offset::compare` runs a transient that stops on "Timestep too small" once more with a largest
  step of 0.31 ns (a quarter), prints the retry with its code, step, deck and point, and counts it
  (`model.offset_retried`, `retried` in the trim and drift benches). A second stop is an error, as is
  any other error. tests/offset.test cases 3.11 to 3.13.
- With the fix the same run completes with one retry (code 32, step -0.358 mV, reduced deck, 1.08 V
  0 C): intra-HD 1.562%, inter-HD 0.4688, drift 0.050 mV (model, extracted core; run /tmp/s17, by hand,
  not kept). A decision at the smaller step may differ from one at 1.24 ns by some tens of uV near the
  flip (the comparison's comment), of the order of the search's 20 uV resolution; only the retried
  transient is affected.

## 5. Noise at the flip

With the third preamplifier stage the model bench read 1.0 mV of slow noise and 1.46 mV in all at 1.2 V
0 C on one die of four at ff_hot, against 0.09 to 0.24 mV at the other points, and that die's intra-HD was
8.98%, worst at 1.32 V 0 C (`signoff sim signoff/burrid.toml model --corner ff_hot --samples 4 -j 4`,
working tree on fbf9c14, extracted core, model).

- Cause: the noise run took its operating point with no step, so the preamplifier's input was the first
  challenge's V(A) - V(B), a few millivolts. With a gain of about 220 (350 at 0 C) that saturates the
  third stage, the small-signal gain at that point collapses, and the output noise divided by it grows
  tenfold. With two stages (gain about 29) the same input stayed linear.
- Fix: each point's noise run takes the point's flip as its step (offset::noise, model bench), so the
  preamplifier sits at balance as it does near a decision.
- The same four dies after the fix are in the table below.

| seed | intra-HD before | noise at 1.2 V 0 C before (slow, all) | intra-HD after | noise at 1.2 V 0 C after (slow, all) |
|---|---|---|---|---|
| 1 | 5.078% | 0.221, 0.328 mV | 1.953% | 0.086, 0.092 mV |
| 2 | 3.125% | 0.089, 0.099 mV | 3.125% | 0.086, 0.092 mV |
| 3 | 8.984% | 0.999, 1.464 mV | 1.953% | 0.086, 0.091 mV |
| 4 | 2.344% | 0.111, 0.151 mV | 2.344% | 0.086, 0.092 mV |

Both runs are `signoff sim signoff/burrid.toml model --corner ff_hot --samples 4 -j 4` on the working tree of
fbf9c14 (extracted core, model), before and after the change; the offsets and codes are the same in both.
