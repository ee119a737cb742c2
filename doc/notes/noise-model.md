# Jitter estimate from device noise

ngspice has no periodic noise analysis, and its devices are silent in a transient. The
jitter figure is therefore built from small-signal `.noise` runs at chosen bias points and
from the oscillator's impulse sensitivity function (ISF), each carried through the loop by
the phase-domain model. Every figure it gives is an estimate from device noise. The jitter
of a noiseless transient is never used as random jitter.

## Method

model/noise.py holds the equations and benches/jitter.py the simulations. `estimate(folder,
loop_model, vdd)` runs the decks of one corner one after another and returns the figures.

Each source is an input PSD with its own transfer to the output phase at 4.8 GHz:

| source | input | transfer to the output phase |
|---|---|---|
| reference | stated crystal oscillator, -150 dBc/Hz floor at 150 MHz with a 1/f^3 corner at 20 kHz | N G/(1+G) |
| divider and PFD | white time error per edge of the tspc16 output and both detector outputs | N G/(1+G) |
| pump | output current noise with both units on, times the fraction of the period in which they are on, plus the noise with both off times the rest of the period | Z(f) (2 pi Kvco/s) / (1+G) |
| R1 | filter noise on vctrl with the pump open (R1 and the C1 switch), from `.noise` of the lpf cell | (2 pi Kvco/s) / (1+G) |
| oscillator | free-running phase noise from the ISF and the noise currents over one cycle | 1/(1+G) |

G is the open loop of model/loop.py with its loop delay. The summed phase PSD is referred to
2.4 GHz (-6 dB) and L(f) is integrated as 2 L(f) from 10 kHz to 30 MHz. The sources are
independent, so their variances add, and each share is its part of the total variance.

The pump runs the vrbias and cp cells together at the lock voltage (0.85 V) with the code
that the trim picked. The code is read back from the loop model's Icp as the model bench
sets it. Because up and down units draw on the same bias, noise that both share cancels in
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

For the oscillator, a transient of the vco with its bank, coil and divider load at the band
code nearest 4.8 GHz runs at 200 steps a cycle with 24 charge kicks of 10 fC between p and n.
The kicks are 8 cycles and 1/24 of a cycle apart, so they walk once around the cycle. A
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

The bench `jitter` (`signoff sim signoff/odilc.toml jitter --corner CORNER`) builds the
loop from the nominal figures of model/loop.py. These are the figures of the runs made on
the cell netlists as they stood from 00:53 UTC on 2026-12-21 (the runs started at 01:00):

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
C2 1.5 pF, 4.3 ns delay), so the bandwidth is the same at every corner. The model bench
calls the same code with the loop that it fits at each corner and band; `DeviceNoise`
runs the corner's devices once and adds only a pump run for each further pump code.

doc/plots/phase_noise.png shows L(f) by source at the worst corner, slow, from the slow run
above, drawn by `model/plot_noise.py FOLDER --name NAME` from the files that the run left in
its folder (jitter_phase_noise.txt and jitter_figures.txt).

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
- The oscillator's ISF is measured for a differential charge only. Common-mode noise, for
  example the tail current's, reaches the phase only through the common-mode to phase
  conversion that a differential kick does not see, and is left out. So is induced gate
  noise.
- The kick phase shifts still drift a little after 8 cycles. isf_settle_pct gives the
  change between the two cycles before the reading and the reading itself (2.8 to 5.3 % of
  the largest shift in the runs above).
- The oscillator runs at the park voltage 0.85 V, not at the band's own lock voltage, and the
  reference is a stated input, not a simulated crystal.
- The CML divide-by-2 and the output buffers add their own noise, which is not counted.
