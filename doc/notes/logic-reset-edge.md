# Reference-loss monitor left unknown in the cocotb harness

The first cocotb run read ref_lost as x in STATUS although the Icarus reset test had passed.
The harness declared rst_n with an initial value of 0, so the reset that the bench drove low
again never made a falling edge. Every flop clocked by clk still took its reset values on the
first clk edges, because the reset branch is also taken on a clock edge, but the monitor's
flops are clocked by div8, which does not run until the oscillator starts.

Silicon resets on the level, so this was a fault of the harness. The harness now starts rst_n
high, and every reset in the bench and in the reset test is a falling edge. The reset test
also checks every output with no clock and with div8 alone.
