# Production trim procedure (tcl/trim.tcl)

CAL ties both comparator inputs to array node A, so a read gives RESP = (Vos + Kcal(c) > 0), where
Kcal(c) = K(c) - step/2: the correction K rises with the code, and CAL lowers it by half a step
(VMID moves one tap of the 128-segment string). The largest code that still reads RESP = 0 is
therefore the code nearest to cancelling Vos, and with CAL low it leaves a residual within half a
step. The search sets bits 5 down to 0 and keeps a bit when RESP = 0. It then checks that c reads 0
and c + 1 reads 1; when a re-read disagrees, c is kept if c - 1 reads 0 and c + 2 reads 1, and the die
fails otherwise. A code at 0 or 63 fails the die (offset beyond the span).

The procedure does not know what evaluates. The caller passes a command prefix, called as
`{*}$evaluate $code`, which sets TRIM with CAL high and a valid challenge, gives its own START, waits
for VALID with a time-out and returns a dict with keys resp, valid, err and timeout. A read with
valid other than 1, err or timeout other than 0, a missing key or a resp other than 0 or 1 fails the
die. An error raised by the evaluator itself is passed on unchanged, so a caller can tell a tool
failure from a die failure.

Die failures are errors whose message starts with "trim:" and whose error code is one of the
following.

| error code | meaning |
|---|---|
| TRIM READ code | a read that is not a valid decision |
| TRIM RAIL code | the search ended at code 0 or 63 |
| TRIM CHECK code | the final check and its fallback both failed |

# Fixed challenges (tcl/challenges.tcl)

A challenge is 64 bits: bits 31:0 close cells of array A, bits 63:32 cells of array B, and it is valid
only with exactly four ones in each half. tests/cases/challenges.txt holds 256 different valid
challenges, one a line as 16 lower-case hex digits with bit 63 first, after one comment line. The
first 16 serve the top bench: each half of them is two permutations of the 32 cells in groups of
four, so they close every cell of both arrays exactly twice. The other 240 are drawn at random. The
draws come from a 32-bit xorshift (shifts 13, 17, 5) seeded with the word "burr" (0x62757272), so
the file depends only on the script.
