# Pump amplifiers at the top of the control window

## Design

The pump's two loops now share one amplifier design. Each is a pair of native nfets (nfet_03v3_nvt, W 10u or 5u, L 0.8u) whose drains are folded into pfet current sources, with lvt pfet cascodes carrying the difference down to an nfet mirror. The dump buffer (tail 2 Iu) drives the dump node and takes it back on its second input. The trim amplifier (tail Iu) compares the replica node with out and pushes or pulls up to Iu at the pfet diode's gate line (pbias). The cascode gate sits Iu x RCAS (about 0.3 V) below an lvt diode, so the folded nodes stay about 0.3 V under VDD at every corner and the load sources stay saturated.

A native pair needs no handover. Its Vgs is -0.05 to 0.26 V over the corners and the window, so one pair sees 0.45 to 1.25 V with its tail at 0.3 V or more and its drain at 0.3 V or more. The output switches MUPO and MUPD went from W 8u to W 12u, and the replica's on-switch from W 1u to W 1.5u to stay at 2 of 16 units.

## What failed

With out = 1.25 V, the first pump's nfet inputs sat in triode behind pfet diode loads, and at ss, 1.71 V, -40 C the trim output ran into its rail and the pfet sources left saturation (design review, L-2). The pfet_01v8 threshold is the cause. A W 4u, L 0.5u pfet needs 1.11 V of Vsg at 7 uA at tt and 1.24 V at ss, -40 C, so a pfet diode leaves an nfet input only 0.47 V at its drain from 1.71 V.

A complementary pair with current-source loads does not mend this at ss, -40 C. There the nfet pair needs a common mode of about 0.9 V and a pfet_01v8 pair works only below about 0.33 V, which leaves a dead band across the middle of the window. An lvt pfet pair closes the band only by about 0.1 V. The native pair was chosen instead.

## Results

All figures come from `signoff sim signoff/odilc.toml cp --corner CORNER` and, for the crossings, `signoff sim CROSSINGS cp --corner CASE`, where CROSSINGS is a configuration outside the repository that includes signoff/odilc.toml and adds the four cases below as corners.

| corner | mismatch (%) | rep - out (mV) | dump - out (mV) | trim rail (mV) | Icp error (%) | wake (ns) |
|---|---|---|---|---|---|---|
| tt | 0.55 | 9.97 | 8.85 | 519 | -1.42 | 109 |
| slow (ss, 1.71 V, 125 C) | 1.06 | 9.64 | 14.9 | 572 | -1.66 | 151 |
| fast (ff, 1.89 V, -40 C) | 1.35 | 9.90 | 16.1 | 513 | -0.90 | 78 |
| ss, 1.71 V, -40 C, res high | 0.95 | 12.4 | 13.0 | 354 | -2.54 | 114 |
| ff, 1.71 V, 125 C, res low | 0.85 | 13.9 | 12.6 | 557 | -2.55 | 114 |
| ss, 1.71 V, -40 C, res low | 2.47 | 16.6 | 26.1 | 316 | -3.51 | 90 |
| ff, 1.71 V, 125 C, res high | 0.55 | 9.90 | 6.83 | 602 | -1.40 | 147 |

A DC sweep of out from 0.45 to 1.25 V in 50 mV steps, with the same circuit around the pump as in the cp testbench, both sides off and ss, 1.71 V, -40 C, shows the whole window. At code 15, rep - out moved smoothly from -5.9 to -12.4 mV and dump - out from -2.8 to -13.0 mV, with no step anywhere in the window. Code 7 gave the same rep - out and -1.9 to -7.7 mV for dump - out.

## Attempts on the way

The first cut of the new amplifiers had a half-unit trim tail and the old W 8u output switches. At ff, 1.71 V, 125 C the up current at out = 1.25 V and code 15 fell to 317 uA against 328 uA down (mismatch 3.3 %), and at ss, 1.71 V, -40 C with res low rep - out reached 44 mV. W 12u switches brought the first case to 1.4 %. A full-unit trim tail with the rescaled replica switch brought the second to 16.6 mV and shortened the wake from 137 to 90 ns, and its wake transients settle without ringing (19 % overshoot at slow).
