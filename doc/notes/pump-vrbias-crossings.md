# vrbias spread at the corner crossings

The corner-stable currents come from a constant-gm core, whose current goes as 1/(mobility x RS^2). At the three corners the terms cancel: the slow corner pairs low mobility (ss, 125 °C) with high resistance, and the fast corner pairs high mobility (ff, -40 °C) with low resistance. The vrbias testbench (benches/vrbias.sp, each output into its block's input diode) gives 48.8 to 51.2 uA on every output at tt, slow and fast.

At the crossings the cancellation is lost. The same testbench gives:

| case | ib_vco (uA) | ib_div (uA) | ib_bufi, ib_bufq (uA) | against tt | ib_cp (uA) | ib_cp against VDD/(4 R_b) |
|---|---|---|---|---|---|---|
| tt | 48.8 | 49.5 | 49.4 | | 27.9 | -1.0 % |
| ss, 1.71 V, -40 °C, res high | 31.2 | 32.2 | 32.1 | -36 % | 24.0 | -1.0 % |
| ff, 1.71 V, 125 °C, res low | 79.7 | 81.4 | 81.0 | +63 % | 28.8 | -1.6 % |
| ss, 1.71 V, -40 °C, res low | 49.1 | 50.9 | 50.8 | +1 % | 31.9 | -1.5 % |
| ff, 1.71 V, 125 °C, res high | 48.7 | 49.1 | 49.0 | -1 % | 21.7 | -0.9 % |

The tt row comes from `signoff sim signoff/odilc.toml vrbias --corner tt`, the others from `signoff sim CROSSINGS vrbias --corner CASE` with the crossings configuration described in pump-cp-headroom.md. The ib_cp column is the worst over VDD = 1.71, 1.80 and 1.89 V at that case. With passives against the transistors the cancellation happens to hold, because low resistance then offsets the higher mobility at -40 °C, and high resistance the lower mobility at 125 °C. The typical process moves too: at tt the same outputs give 38.5 to 39.3 uA at -40 °C and 63.0 to 63.6 uA at 125 °C (the tt run of `signoff sim` also runs the temperatures of the two crossing rows).

So the oscillator tail and the CML blocks get about -36 % and +63 % at the two crossings. The pump is not affected, since ib_cp follows VDD/R_b within 1.6 % in every case. The bias_cold_crossing and bias_hot_crossing rows keep the two cases in the vrbias bench (the hot one at 1.89 V, since a row's supply can't be moved in this configuration), so the blocks that take these currents can be checked against 28 and 90 uA. A reference that is flat in temperature (for example a bandgap-derived current) would remove the spread. It is not built.
