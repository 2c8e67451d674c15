# ------------------------------------------------------------------------------
# pins.tcl  clock pin placement
# ------------------------------------------------------------------------------
# CLK is routed with the clock tree's wide spacing. On the east or west edge the pin
# can land beside a ring via stack at a row's end, which the detailed router could
# not clear in 15 iterations, so CLK is kept to the top edge.

set_io_pin_constraint -pin_names {clk} -region top:*
