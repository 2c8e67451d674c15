# Controller timing (rtl/burrid_ctrl.sv)

E0 is the START edge, the rising CLK edge at which START = 1 is sampled and the challenge is
accepted; E(n) is the n-th rising edge after it. Register outputs change just after the edge named.

| edge | action |
|---|---|
| E0 | CHAL registered, VALID and ERR low, BUSY high, SEL all ones (settle assist) |
| E16 | SEL takes the registered challenge |
| E128 + 2k, k = 0..6 | CMP_CLK high (evaluate) |
| E129 + 2k | CMP_CLK low (reset); CMP sampled into cmp_q, which ends the evaluate cycle |
| E130 + 2k | vote k moves from cmp_q into the vote register |
| E143 | RESP is the majority of the seven votes, VALID high, BUSY low |

START is a level sampled on every edge and must be high for exactly one cycle; a second cycle high is
a START while BUSY and is refused. A refused START (invalid challenge, BUSY, or SLEEP) raises ERR,
abandons a running evaluation and leaves SEL as it was.

Two reset domains are used. rst_ni is RST_N through a two-flop synchroniser and clears the registered
challenge, ERR and RESP. run is low at once while RST_N is low or SLEEP is high and is released on the
second edge after both are gone; its low level clears BUSY, VALID, the votes, SEL and CMP_CLK
asynchronously. A START sampled at the edge at which SLEEP rises may see run either way; the
evaluation is cleared in both cases, and only ERR may take either value.

CMP comes from the comparator's output SR latch, which holds the strong-arm decision through the reset
phase. The sampling edge ends a whole 100 ns evaluate cycle, so CMP has settled long before it. Should
the latch fail to decide, cmp_q may go metastable; it is read one cycle later by the vote register, so
the pair acts as a two-flop synchroniser.

SEL keeps the challenge after VALID: the nodes stay where the response was taken, and no switch
toggles until the next START.
