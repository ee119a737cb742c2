# DAC: park switch dead zone at ss, 1.71 V, -40 °C

## Symptom

The dac bench failed at the slow and cold crossing (ss, 1.71 V, -40 °C, res and cap high): after the park switch closed onto C1 + C2 with code 40, vctrl reached only 1.051 V in 40 us against 1.069 V for the code, and the bench stopped on its own settling check (`signoff sim` with a scratch configuration that includes signoff/odilc.toml and adds the crossing as a corner). The precharge bench at the same crossing ended with 2.90 mV on C1.

## Cause

The park switch (pfet_01v8 3 x 5/0.3 um, nfet_01v8 5/0.15 um, gates at vdd and vss) has almost no drive in the middle-upper part of the window at 1.71 V and -40 °C. With the channel near 1.0 V the nfet has 0.7 V of gate drive against a threshold raised by cold and by the body effect, and the pfet has 1.0 V against its own cold threshold. Swept from 0.45 to 1.25 V in 50 mV steps, its on-resistance peaks at:

| corner | worst on-resistance | at 0.45, 0.85, 1.25 V only |
|---|---|---|
| tt | 10.8 kohm | 1.73 kohm |
| slow | 5.7 kohm | 2.74 kohm |
| fast | 12.1 kohm | 2.96 kohm |
| ss, 1.71 V, -40 °C | 463 kohm (at 1.0 V) | 10.6 kohm |

The dac bench measured only the three points in the right-hand column, which miss the peak. It now also prints the worst of the sweep as park_ron_sweep_ohm.

The sweep figures come from scratch copies of the dac bench's static part run under the corners' headers.

## Attempts

| switch | worst on-resistance, ss 1.71 V -40 °C | open leakage, ff 1.71 V 125 °C | note |
|---|---|---|---|
| as drawn | 463 kohm | 0.95 nA | dead zone |
| both lvt (pfet 3 x 5/0.35, nfet 5/0.15) | 1.2 kohm | 880 nA | leakage through 100 kohm moves the DAC output by 0.55 LSB |
| nfet lvt 5/0.5, pfet as drawn | 62 kohm | 0.64 nA | still a dead zone |
| pfet lvt 3 x 5/1, nfet as drawn | 11.6 kohm | 49 nA | |
| pfet lvt 4 x 5/1, nfet as drawn | 9.3 kohm | 63 nA | candidate |

With the candidate the worst on-resistance over the sweep is 1.68 kohm at tt, 2.14 kohm at slow and 1.09 kohm at fast, and the open leakage with the extreme codes against the window ends is 39 pA, 2.3 nA and 6 pA. The leakage is larger than the 1 nA that the park_leak row allows at slow, so that row would need a new limit with a reason. We estimate that 63 nA into vctrl in lock shifts the static phase by about 2 ps at 200 uA of pump current, and that during the search it pulls the DAC output towards vctrl by about the same share on both comparator edges, so the precharge centre should barely move. Neither estimate is simulated.

## Status

Not built: the candidate needs the dac, wincmp and precharge benches at every corner and crossing before it replaces the drawn switch.
