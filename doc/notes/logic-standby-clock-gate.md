# Control logic's clock gated in standby

## Symptom

Asleep, the control logic drew 1.640 mW at tt, 1.503 mW at slow and 1.941 mW at fast on
transistors (benches/logic_power.py, asleep_power), more than half of the 3 mW that the core
is aimed at in standby. At tt 0.74 mW of it went to the 58 cells that move in SLEEP together
with the clock driver and the clock tree's wire, and 0.91 mW to about 640 flip-flops that hold
still and only see the clock.

## Cause

In SLEEP only the DAC's dither, the register port, the synchronizers and the reference-loss
monitor need the clock. The whole of odilc_ctrl stayed on clk, though, so every register of
the sequencer, the counter and the divider was clocked at 75 MHz for as long as standby
lasted, and the 1.6 pF of the clock tree was switched with them.

## Fix

The sequencer, the ramp, the counter and the divider now take their clock through a
latch-based clock gate, rtl/odilc_clock_gate.sv. With ODILC_KIT_CELLS defined, which the
flow's synthesis does (flow/flow.tcl), it is the kit's sky130_fd_sc_hd__dlclkp_1; Icarus and
cocotb get a latch that is transparent while clk is low and an AND. 539 flip-flops are behind
the gate and 106 stay on clk.

The enable (clock_on) is open in every state but SLEEP. In SLEEP it stays open while the lock
window that ran into standby is counted out (count_busy, count_done), and it opens on every
condition under which the sequencer writes a register in SLEEP: standby_req low, enable low,
recalibrate, stop_event and clear_lost. All of these are clk flip-flops or gates of them, and
the latch only passes the enable in the low phase, so the gated clock is free of glitches.
Because the gate is open whenever a gated register would change, the RTL behaves exactly as
before, and a wake costs no cycle.

The flow maps the gate to the kit cell, and its clock tree synthesis builds a tree of its own
behind it (clk_gated, 539 sinks). OpenSTA times the enable at the cell's GATE pin from the
setup and hold arcs in the kit's Liberty. On the routed block at the slow corner that path
has 7.10 ns of setup slack and 2.56 ns of hold slack.

A side-by-side Icarus run of the previous RTL and this one, with the same plant and inputs,
compared every output on every falling clk edge for 541,026 cycles. It covered lock, SLEEP
entered from the pin, clear_lost, a wake through CONTROL, a stopped reference in SLEEP, a
recalibration from SLEEP and a disable, and found no difference.

The power bench had to learn the gate. model/gatenet.py no longer takes dlclkp for a
flip-flop without a preset, counts GCLK as an output, and keeps a clock gate among the active
cells whenever its clock moves, even with the gate closed. benches/logic_power.py shares the
clock tree's 1.6 pF of wire between clk and the gated clock by their numbers of CLK pins, and
lets the gate drive its share through a clkbuf_16, as clkbuf_4 and clkbuf_16 stand in for the
tree on clk. Quiet flip-flops behind the gate are grouped and represented on the gated clock,
as the others are on clk.

## Figures

| figure | before | with the gate |
|---|---|---|
| asleep power at tt (mW) | 1.640 | 0.288 |
| moving cells, clock driver and tree at tt (mW) | 0.74 | 0.175 (60 cells) |
| quiet flip-flops at tt (mW) | 0.91 | 0.113 (641 flip-flops) |
| asleep power at slow (mW) | 1.503 | 0.255 |
| asleep power at fast (mW) | 1.941 | 0.323 |
| lock power at tt (mW) | 1.675 | 1.653 |

The flow (`signoff sim signoff/odilc.toml flow`, 884 s of CPU) still closes:

| figure | before | with the gate |
|---|---|---|
| slack_slow_setup (ns) | 0.353 | 0.624 |
| slack_slow_hold (ns) | 0.626 | 0.614 |
| slack_fast_setup (ns) | 6.272 | 6.456 |
| slack_fast_hold (ns) | 0.157 | 0.154 |
| route and antenna violations | 0, 0 | 0, 0 |
| area (um2) | 128,590 | 128,790 |

The logic bench (`signoff sim signoff/odilc.toml logic`) ran its 36 cases with 546 checks and
no failure, and the reset test found no unknown output (121 s of CPU).

The asleep figures are from `signoff sim CONFIG power_asleep --corner tt` (and slow, fast),
and the lock figure from `signoff sim CONFIG power_lock --corner tt`, where CONFIG is a scratch
configuration that includes signoff/odilc.toml and adds `build/venv/bin/python
benches/logic_power.py --asleep` and `build/venv/bin/python benches/logic_power.py` as
command benches. Each run took 66 to 89 s of CPU, synthesis and Icarus included.

What is left asleep at tt is 0.175 mW in the 60 moving cells with the clock driver and the
ungated share of the tree, and 0.113 mW in the quiet flip-flops, almost all of it in the
106 that stay on clk (0.68 uA each from their own supply, against well under 1 nA for a
flip-flop behind the closed gate). In lock the gate is open and the logic draws 1.653 mW
against 1.675 mW before. The gate's own latch and the clkbuf_16 behind it cost less than the
bench gains from sharing the tree's load between two drivers, so lock does not rise in this
model. That difference is within what a lumped stand-in for the tree can tell.
