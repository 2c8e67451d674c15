* puf_cell: one subthreshold four-diode voltage divider with its challenge switch.
* P2 over P1 over N2 over N1, each diode-connected and of 0.2 um2 gate, so that every device runs in weak
* inversion (about 41 nA at tt 1.2 V 27 C, 1.0 nA at ss 1.08 V 0 C: see doc/notes/cell_current.md). The tap is
* the drain of N1, near a quarter of the supply; its mismatch is what the PUF reads.
* Ports: vpwr  the array's headered supply
*        node  the array node (common to the 32 cells of an array)
*        sel   challenge bit, VDDD level (high closes the switch)
*        vss   ground
.subckt puf_cell vpwr node sel vss
* 0.4u x 0.5u = 0.2 um2: the specification's gate area; W over L near 1 keeps the narrow- and short-channel
* terms small, so the threshold mismatch (3.9 mV um NMOS, 2.2 mV um PMOS over sqrt(WL)) dominates.
xp2 vpwr n3 n3 vpwr sg13_lv_pmos w=0.4u l=0.5u
* P1 shares the nwell of P2 (body at vpwr): one well for the cell's two PMOS keeps the cell small.
xp1 n3 n2 n2 vpwr sg13_lv_pmos w=0.4u l=0.5u
xn2 n2 n2 tap vss sg13_lv_nmos w=0.4u l=0.5u
xn1 tap tap vss vss sg13_lv_nmos w=0.4u l=0.5u
* Challenge switch: minimum NMOS. At a tap of 0.2-0.3 V and a gate at VDDD it is on by 0.8 V or more, some
* tens of kOhm against the cell's MOhm output resistance; off, its drain and source sit at nearly the same
* voltage (every tap is near VDD/4), so it leaks little into the node.
xsw tap sel node vss sg13_lv_nmos w=0.15u l=0.13u
.ends puf_cell
