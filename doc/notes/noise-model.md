# Jitter estimate from device noise

ngspice has no periodic noise analysis, and its devices are silent in a transient. The
jitter figure is therefore built from small-signal `.noise` runs at chosen bias points and
from the oscillator's impulse sensitivity function (ISF), each carried through the loop by
the phase-domain model. Every figure it gives is an estimate from device noise. The jitter
of a noiseless transient is never used as random jitter.

## Method

model/noise.py holds the transfers and the noise equations, model/jitter.py the sum of the
sources, and benches/jitter.py the decks and their runs. The model bench makes one
`DeviceNoise` a corner and asks it for each target's estimate at that target's band code,
lock voltage and pump code.

Each source is an input PSD with its own transfer to the output phase at 4.8 GHz:

| source | input | transfer to the output phase |
|---|---|---|
| reference | stated crystal oscillator, -150 dBc/Hz floor at 150 MHz with a 1/f^3 corner at 20 kHz | N G/(1+G) |
| divider and PFD | white time error per edge of the tspc16 output and both detector outputs | N G/(1+G) |
| pump | output current noise with both units on, times the fraction of the period in which they are on, plus the noise with both off times the rest of the period | Z(f) (2 pi Kvco/s) / (1+G) |
| R1 | filter noise on vctrl with the pump open (R1 and the C1 switch), from `.noise` of the lpf cell | (2 pi Kvco/s) / (1+G) |
| oscillator | free-running phase noise from the ISF and the noise currents over one cycle | 1/(1+G) |
| tail (reference and mirror) | tail current noise times the tank's frequency sensitivity to the tail current, K² S_i / f² | 1/(1+G) |

G is the open loop of model/loop.py with its loop delay. The summed phase PSD is referred to
2.4 GHz (-6 dB) and L(f) is integrated as 2 L(f) from 10 kHz to 30 MHz. The sources are
independent, so their variances add, and each share is its part of the total variance.

The pump runs the vrbias and cp cells together at the target's lock voltage with the code
that the trim picked, both as the model bench found them. Because up and down units draw on the same bias, noise that both share cancels in
the output, which is why both are switched on in one `.noise` run. The on-time is the
detector's reset pulse, measured in a transient of the pfd loaded by the cp, plus the static
offset that balances the pump's up/down mismatch (the weaker side stays on longer). A second
`.noise` run at 100 kHz ranks the pump's devices and leaves the list in pump_devices.txt.

For the divider and detector, each output is held at VDD/2 and the input of its last gate
is set where that gate's pull-up and pull-down currents balance. The bench finds that input
by following the cell's netlist from the output pin, so it keeps working while the cells
change. The divider and the detector are held in reset for this run, which drives their
inner nodes. The gate's noise current (at 1 GHz) is integrated on the node's capacitance
for the edge's duration VDD/slew, and the voltage error divided by the slew gives the time
error of one edge. The slews come from a transient of the tspc16 at 2.4 GHz and of the pfd
with coincident edges. The dead zone is taken as the 10 to 90 % rise time of the detector
outputs. A reset pulse wider than that
leaves the detector's gain whole; a narrower one would lose the errors smaller than the gap,
and the model would then lower Icp.

For the oscillator, a transient of the vco with its bank, coil and divider load, biased from
vrbias as in the osc bench, runs at the target's band code and lock voltage at 200 steps a
cycle with 24 charge kicks of 10 fC between p and n. The kicks are 8 cycles and 1/24 of a
cycle apart, so they walk once around the cycle. A
second run is identical except that the kicks are zero, so both runs share their
breakpoints. Each kick's phase shift is read from the zero crossings in the two cycles
before the next kick, against the unkicked run, and the ISF is that shift per coulomb. At
each kick's bias point (p, n and the centre tap from the unkicked run) a `.noise` run with
those nodes held gives the differential short-circuit noise current at f0 and between 100 kHz
and 10 MHz, from which a 1/f part is fitted. The coil is left out of these runs, because its
inductance shorts p to n at DC, and its loss resistance and substrate branches are added from
netlist/coil.spice at f0. The free-running phase noise follows Hajimiri and Lee ("A General
Theory of Phase Noise in Electrical Oscillators", Sections III and IV):

    S_phi(f) = [ mean(isf^2 * white) + mean(isf * sqrt(flicker))^2 / f ] / (2 pi f)^2

with the means taken over the cycle. The bench also gives the normalised ISF rms
(isf_rms, the ISF in radians per coulomb times q_max = C_tank V_peak) and L at 1 MHz.

## Results

The bench `jitter` (`signoff sim signoff/odilc.toml jitter --corner CORNER`) built the
loop from the nominal figures of model/loop.py, ran its oscillator at 0.85 V with an ideal
50 uA bias and left the tail out. It is gone now, and the model bench's figures are in the
next section. These are the figures of its runs on the cell netlists as they stood from
00:53 UTC on 2026-12-21 (the runs started at 01:00):

| figure | tt | slow | fast |
|---|---|---|---|
| jitter at 2.4 GHz, 10 kHz to 30 MHz (ps rms, estimate) | 0.613 | 0.717 | 0.573 |
| share: reference / pump / R1 / divider and PFD / oscillator (%) | 2.3 / 93.8 / 1.2 / 0.1 / 2.6 | 1.7 / 94.9 / 1.3 / 0.2 / 1.9 | 2.7 / 91.9 / 0.9 / 0.1 / 4.4 |
| band code, oscillator frequency (GHz) | 9, 4.792 | 5, 4.794 | 13, 4.819 |
| differential peak swing (V) | 0.982 | 0.897 | 1.046 |
| ISF rms (normalised) | 0.91 | 0.80 | 1.11 |
| free-running L at 1 MHz, 4.8 GHz (dBc/Hz) | -114.1 | -114.1 | -112.3 |
| pump code, bias, source / sink current (uA) | 7, 27.9, 207.1 / 208.0 | 8, 22.1, 174.7 / 175.7 | 6, 35.1, 243.6 / 246.2 |
| reset pulse, static offset, on-time share | 364 ps, -1.4 ps, 5.5 % | 507 ps, -2.8 ps, 7.7 % | 276 ps, -2.9 ps, 4.2 % |
| dead zone (output rise time), detector gain | 69 ps, 1 | 83 ps, 1 | 58 ps, 1 |
| time error per edge: divider / detector (fs rms) | 83 / 54 | 115 / 77 | 72 / 45 |
| xmrn's share of the pump noise at 100 kHz (%) | 80.8 | 78.0 | 81.7 |
| CPU (s) | 299 | 243 | 378 |

The loop is model/loop.py's nominal one (Icp 210 uA, Kvco 150 MHz/V, R1 12 kohm, C1 30 pF,
C2 1.5 pF, 4.3 ns delay), so the bandwidth is the same at every corner.

doc/plots/phase_noise.png shows L(f) by source at the worst corner, slow, from the slow run
above, drawn by `model/plot_noise.py FOLDER --name NAME` from the files that the run left in
its folder (jitter_phase_noise.txt and jitter_figures.txt).

## Each band at its own lock point, with the tail

The model bench now asks for each target's estimate at the band code, lock voltage and pump
code that it found for that target at the corner. The oscillator's `.noise` and tail runs
take that code and lock voltage, the pump's `.noise` that lock voltage and pump code, and the
filter's that lock voltage. The kick pair, which gives the impulse sensitivity and the
cycle's bias points, runs once a corner at the first target's band and lock voltage and
serves all three (see the CPU paragraph below). The edge runs stay one a corner. The jitter bench's
own band search, its fixed 0.85 V and its main() are gone. The oscillator is biased from
vrbias through the osc bench's bias text, in place of an ideal 50 uA source.

The tail current enters the tank at the coil's centre tap, as common mode, so the
differential `.noise` runs never see it. It still reaches the phase, because the swing
follows the tail current and the tank's frequency follows the swing. The bench measures
that sensitivity K for each target from two 7.5 ns runs with 50 uA taken from and added to
the tail at the centre tap (-38 to -53 kHz/uA at tt, -62 to -74 at fast). In the `.noise`
deck vft holds the tail's drain at the cycle's mean centre-tap voltage, so the current through
vft is the tail current with the noise of the vco cell's mirror and of vrbias behind it.
Before, the ideal bias source left vrbias out and nothing read vft. The bench now writes that
current's spectrum from 1 kHz to 100 MHz with each device's part, and turns it into
free-running phase noise K² S_i / f², which the loop filters like the oscillator's own noise.
The devices inside vrbias make the source "tail reference" and the rest (the mirror and the
other bias loads) "tail mirror". tail_devices.txt ranks them at 100 kHz.

The sums moved to model/jitter.py (detector and pump on-time, sources, budget, coil loss,
tail phase), and benches/jitter.py keeps the decks and their runs.

| figure | tt, committed cells (run 2) | tt (run 3) | slow (run 4) | fast (run 5) |
|---|---|---|---|---|
| jitter_ps at 4.70 / 4.80 / 4.90 GHz | 2.342 / 2.964 / 3.179 | 1.278 / 1.500 / 1.657 | 1.067 / 1.214 / 1.263 | 1.914 / 2.110 / 2.251 |
| share at 4.90 GHz: reference / pump / R1 / edges / oscillator / tail reference / tail mirror (%) | 0.1 / 3.7 / 0.1 / 0.0 / 0.1 / 94.5 / 1.4 | 0.3 / 13.7 / 0.3 / 0.0 / 0.4 / 79.8 / 5.4 | 0.5 / 42.4 / 1.0 / 0.1 / 0.7 / 51.1 / 4.2 | 0.2 / 4.8 / 0.1 / 0.0 / 0.4 / 88.5 / 6.0 |
| band code and lock voltage (V) at 4.70 / 4.80 / 4.90 GHz | 9, 0.981 / 7, 0.827 / 4, 0.878 | 9, 0.986 / 7, 0.831 / 4, 0.881 | 6, 0.863 / 4, 0.788 / 1, 0.950 | 13, 0.971 / 10, 0.884 / 6, 0.985 |
| tail current (mA), its noise at 1 MHz (nA/rtHz), share from vrbias | 3.440, 1.905, 99 % | 3.455, 0.867, 94 % | 3.080, 0.837, 94 % | 3.920, 0.856, 93 % |
| tail sensitivity (kHz/uA) at 4.70 / 4.80 / 4.90 GHz | -38.1 / -47.6 / -52.9 | -38.4 / -47.9 / -53.2 | -24.1 / -32.4 / -34.3 | -62.4 / -70.8 / -74.1 |
| free-running L at 1 MHz (dBc/Hz) at 4.80 GHz | -114.2 | -114.2 | -114.2 | -111.7 |
| model bench cpu_s | 1068.9 | 1272.2 | 1132.3 | 1191.1 |

On the committed cells the tail reference gives 91 to 95 % of the jitter at tt, and the
estimate reads 2.34 to 3.18 ps, over the row's 1.5 ps. Almost all of the tail current's noise
there is vrbias's (99 % at 1 MHz), and three quarters of it at 100 kHz comes from its diode
xmn1, which the 2x and 70x mirrors carry to the tail. The reworked tail reference
halves that current noise at 1 MHz (1.905 to 0.867 nA/rtHz at tt), and its noise now comes
from xmt1, xmtp1 and xmtp2 in about equal parts, with the vco cell's xm3 at 21 % (at 100 kHz).
The estimate then meets the row at slow and at tt up to 4.80 GHz (1.500 ps, on the limit),
but not at tt at 4.90 GHz (1.657 ps) or at fast (1.91 to 2.25 ps). The tank's frequency
follows the tail current most steeply at fast, and more steeply at the higher bands, so a
tail reference that only drifts little is not yet quiet enough.

The model bench took 758.1 s of CPU at tt before this change (run 1) and 1068.9 s after it
on the same cells (run 2). Most of the rise is the two further kick pairs, each of which
ran for 150 to 190 s in these runs even with 20 kicks. The tail runs, the `.noise` runs and
the filter and pump runs add little, and the sweep now starts from the park voltage's neighbours and reaches
for a sweep end only when a target lies past the points run (65 oscillator points in place
of 74). Runs 3 to 5 took 1272.2, 1132.3 and 1191.1 s with other benches running beside
them and 80 oscillator points at tt, so run 3 is over the 1200 s that the model bench may
take at a corner.

| run | what was run |
|---|---|
| 1 | the bench before this change, `signoff sim signoff/odilc.toml model --corner tt`, on the committed tree (10c4bd4) |
| 2 | the same command after this change, on the committed cells |
| 3, 4, 5 | the same command at tt, slow and fast after this change, on the working tree's vrbias and vco of 06:15 UTC on 22 December (the reworked tail reference, not committed yet) |

### As committed

The cells as committed add RF and CFG to the reference (the tail reference above, filtered
above 400 kHz), and the kick pair now runs once a corner. In CI (the README's run 22) the
estimate reads:

| figure | tt | slow | fast |
|---|---|---|---|
| jitter_ps at 4.70 / 4.80 / 4.90 GHz | 0.771 / 0.834 / 0.880 | 0.888 / 0.919 / 0.930 | 0.918 / 0.982 / 1.039 |
| largest shares at 4.90 GHz (%) | pump 48.6, tail reference 28.8, tail mirror 19.1 | pump 78.2 | tail reference 46.8, tail mirror 28.0 |
| tail current noise at 1 MHz (nA/rtHz) | 0.355 | 0.317 | 0.401 |
| model bench cpu_s | 984 | 869 | 931 |

The filter takes the tail current's noise at 1 MHz from 0.867 to 0.355 nA/rtHz at tt, and the
estimate meets the row at every corner with at least 0.46 ps to spare. The pump is again the
largest source at tt and slow. At fast the tail still gives three quarters, because the
tank follows the tail most steeply there (-62 to -74 kHz/uA).

## Limits

- The pump dominates at every corner, and inside the pump the replica branch's nfet unit
  (xmrn) gives about 80 % of the output noise at 100 kHz. Going by the cell's topology, its
  noise moves the replica node, and the trim amplifier passes it through pbias to the pfet
  units only, so it does not cancel against the down side. A quieter replica nfet or a
  narrower trim loop could lower the whole estimate.
- Only the last gate of each divider and detector output is counted. The four TSPC stages,
  the flip-flops and the reference buffer are not.
- The detector's noise is taken as white per edge, and the pump's noise as its `.noise` PSD
  scaled by the on-time fraction. Neither includes folding of the pump's noise by the
  sampling at 150 MHz.
- The oscillator's ISF is measured for a differential charge only. The tail current's noise
  is counted through the tank's static frequency sensitivity to the tail current, which holds
  well inside 30 MHz. Its noise near twice the oscillation frequency, which reaches the
  phase through the common-mode ISF, is left out, and so is induced gate noise.
- The kick phase shifts still drift a little after 8 cycles. isf_settle_pct gives the
  change between the two cycles before the reading and the reading itself (2.8 to 5.3 % of
  the largest shift in the runs above).
- The reference is a stated input, not a simulated crystal.
- The CML divide-by-2 and the output buffers add their own noise, which is not counted.
