# Preamplifier gain below target (first cut)

Seen: with a 10 um x 1 um pair at 1 uA a side and 175 kOhm rhigh loads, the DC differential gain was 3.9 at
tt 1.2 V 27 C (the architecture's target is about 6). Run: a DC sweep of one input of bias + tail + preamp +
trim_pair, schematic, hand deck (not kept).

Cause: the sg13_lv PMOS at 1 uA and W/L = 10 is in moderate, not weak, inversion: gm/I was 22 /V
(n Ut about 45 mV), not 1/(1.3 x 26 mV). The loads cannot simply grow: the output common mode, (I_m + I_t)/2 R,
must stay under 0.42 V at ss 1.08 V 0 C for the latch (design review R2), and rhigh reads 31% higher there
than at tt.

Fix (first cut): the pair went to 20 um x 1 um (W/L = 20, deeper in weak inversion; 20 um2 also halves the
pair's offset variance): gain 4.5 at tt, 6.2 at ss 0 C, 2.7 at ff 1.32 V 70 C; output common mode 0.30 V at
tt, 0.40 V at ss 0 C. The latch's input pair went from 2 to 4 um2 so that its offset referred through the
lower gain stays near the 0.3 mV target. Still open: the gain at ff 70 C, which raises the latch's share of
the offset and its drift there (the intra-HD budget).
