# Power of the control logic on transistors

The plan gives the logic 0.5 mW at tt. Its synthesized netlist (the flow's 1_2_yosys.v) has
5,291 kit cells, 623 of them flip-flops, and 53,000 transistors. In lock the logic reads
1.59 mW at tt, three times its budget.

## How it is measured

benches/logic_power.py takes the netlist from the flow's synthesis and runs it in Icarus,
with the kit's functional Verilog models, through calibration to lock around a plant on the
logic bench's tuning line at tt (5.118 GHz at band 0, -39.15 MHz a band, -165 MHz/V). Lock
comes after about 349,000 logic cycles (4.66 ms), which takes about a minute. 5000 cycles
later, on a falling clk edge with div8 low, the value of every flip-flop is written, and a
VCD records the next ten cycles. The sequencer is then in LOCKED part-way through a lock
window. The count window's timer and tally, the dither and flag counters, the div8
synchronisers and the reference monitor all run as they do for as long as the loop holds
lock, so this window stands for lock.

The whole netlist does not fit ngspice. Every kit transistor is a subcircuit that holds its
own bin models, and ngspice copies them for each device: the whole netlist passed 20 GB
before its transient began (signoff's .spiceinit, hsa mode), and 3.6 GB after 4 minutes of
parsing without it. Only 106 nets move in the ten cycles, though. The deck therefore holds
the 120 cells with a moving pin (23 flip-flops among them), each net they drive loaded with
4 fF of wire, and one flip-flop of each quiet kind (cell, clock and value) on a supply of its
own. The other 595 quiet flip-flops have the same stimulus as their representative, so their
power is its power times their count. Nets that only quiet cells drive are tied to their
level, since they never move. Every flip-flop of the deck starts from its Icarus value by .ic
on both nodes of its slave latch.

The clock comes from a kit pulse through clkbuf_4 and clkbuf_16, both on the logic's
supply, standing in for the tree. Its net carries 1.6 pF, the wire of the routed clock tree
in the flow's extraction, and 1.78 fF for each quiet flip-flop that the deck leaves out (the
CLK pin in the kit's typical Liberty). div8 comes through buf_2 at 18.75 MHz, and the
other inputs through buf_2 at their levels in lock; driven outputs go into inv_1.

A check run of the same deck probed the count window's timer and the dither phase after
one, two, three and five clock edges: both stepped as in Icarus (9 to 8, 7, 6 and 4, and 5
to 6, 7, 8 and 10).

## Result

| figure | tt |
|---|---|
| logic_power_mw | 1.594 |
| the 120 moving cells, clock driver and clock load | 0.753 |
| the 600 quiet flip-flops | 0.841 |
| CPU of the bench (synthesis, Icarus, ngspice) | 171 s |

These are from `signoff sim build/work/flow/power-flow.toml logicpower --corner tt`, a
scratch configuration that adds the bench to odilc.toml, on the tree of 2026-12-21 19:30 UTC.

Most of it is the clock. Each quiet flip-flop draws 0.79 uA from its own supply, about 6 fF
switched inside it every cycle, and the clock driver charges 2.6 pF of wire and CLK pins
besides. 600 of the 623 flip-flops did not change in the ten cycles, so a gated clock on the
registers that only calibration, precharge and the register port write would bring the logic
near its budget. That is a change to the RTL, now made for SLEEP (design note
logic-standby-clock-gate).

Glitches on nets that stay put in Icarus, which is a zero-delay run, are not in the figure,
and nor is the leakage of the quiet combinational cells.
