# Bias design failures

## Standard PMOS mirror did not fit at 1.62 V
A pfet_01v8 needs 1.1 to 1.3 V of V_SG at 10 uA, which leaves no room for a cascode above a receiving NMOS diode of 0.85 V at ss_cold. The mirror and its cascodes use pfet_01v8_lvt (V_SG 0.67 to 0.82 V), and a 30 kOhm high_po resistor in the input branch sets the cascode gate 0.3 V below the mirror gate.

## EN-low pull-up carried the bench current from VDDA
With the bench's IBIAS sink made a real NMOS mirror, it stays connected while EN is low. The pull-up XMOFF, which holds the mirror gates at VDDA, then fed the sink's 10 uA through XRC, so the tree alone drew 10 uA asleep (32.9 uA for the whole core with the divider). An nfet switch (XMSW) now opens the input branch between XRC and IBIAS while EN is low. The sink pulls IBIAS to ground, the cascodes see no gate bias and the mirrors stay off, so the tree draws 52 pA at tt and 7.7 nA at ff_hot. The switch drops 13 to 27 mV at 10 uA over the corners, which only widens the cascode margin.

## Quarter-width copy gave the wrong current
The 2.5 uA branch for the VMID buffer was first a single 1/2 lvt copy of the 4/2 diode. The narrow-width shift made it 2.44, 2.69 and 2.89 uA at ss_cold, tt and ff_hot. Every branch is now built from the same 1/2 unit with its 1/0.5 cascode (four units for 10 uA, one for 2.5 uA), and the buffer's branch reads 2.39, 2.48 and 2.55 uA, a quarter of the 10 uA branches at each corner.

## Probe currents ring with trapezoidal integration
In the wake bench the 0 V probes on the bias branches alternated by about 6% from one time step to the next (9.61 and 10.18 uA at tt), which left no settling time to find. The wake, start-up and standby decks run with `method=gear`, which gives a smooth 9.90 uA.

## Narrower receiving diodes raise the block currents
Scaling a block's 10 uA reference to 2.5 uA by making its diode a quarter as wide does not keep the copies. On the schematic at tt, an OTA diode of 1.5/2 against its 6/2 tail and output units raised the OTA from 78.6 to 92.9 uA, and a comparator diode of 1/2 against its 4/2 tail raised the comparator from 18.0 to 23.7 uA, so the core drew 141.0 uA while integrating instead of 136.0 uA. A scaled diode must be built from the same finger as its copies, as the helper's five units are (see `doc/failures/helper.md`).
