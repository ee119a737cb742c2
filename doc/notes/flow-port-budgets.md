# Port budgets of odilc_ctrl in the flow

The first run of the flow gave every synchronous port 30 % of the 13.333 ns period, counted
from the ideal clock. After the clock tree it still missed setup by 4.92 ns at the slow
Liberty corner (ss, 1.60 V, 100 C, with the 5 % derate and placement parasitics), on
cfg_rdata[4] and the other bits of the DAC register.

Two things added up. The tree delays every register by 1.8 to 2.1 ns at that corner, and an
output delay counted from the ideal clock charges all of it to our side, although the
neighbour's registers sit behind a tree of their own. The larger part is the logic: the DAC
code in lock and standby comes from the dither, whose position is built by adders from
edge_step, edge_upper and edge_span in the same cycle, and the DAC register reads that code
combinationally. The path from edge_step to cfg_rdata[4] is about 30 cells and took 12.15 ns
from the register's clock pin at the slow corner, so no output budget above 1 ns fits behind
it.

The SDC now counts every port delay from the clock at the register nearest the tree's mean
arrival once the tree is built, and gives each output 1 ns, which covers the wire and the
neighbour's setup or the analog block's input stage. Inputs keep 30 % of the period. With
these budgets, the routed layout of the first run (whose repair had worked on the old
budgets) reads -0.283 ns of setup slack at the slow corner on an internal path, edge_step to
precharge[2], and 0.58 ns of hold; the fast corner has 6.23 ns and 0.14 ns.

The routed layout of the next run still missed by 0.145 ns at the slow corner, on the
same path into cfg_rdata[5], the DAC field of the register port: the read mux sits behind
the dither's adders. The flow's repair after global routing stopped at -0.45 ns (with its
0.1 ns margin) on that endpoint alone. The DAC field now reads the code one clock old from a
register (dac_read in odilc_ctrl), which takes the adders off every cfg_rdata path. The dac
port itself still carries the code of its own cycle, with 0.46 ns to spare at the slow
corner in that run, so the DAC's timing is unchanged. With it, the slow corner's setup
slack is positive (README, flow rows).
