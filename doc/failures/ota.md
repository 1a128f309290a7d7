# OTA failure notes

## Transmission gates near VCM at ss_cold

A standard-threshold transmission gate of 1/0.15 um passing 0.9 V measures about 400 kohm at ss_cold (1.62 V, -20 C), because both devices are barely above threshold there. In series with Ci it put a pole below the crossover and dropped OTA1's differential phase margin to 30 degrees in the loop bench. Every switch that passes VCM or an output is a low-threshold device (nfet_01v8_lvt and pfet_01v8_lvt, L 0.35 um or more), about 18 kohm at 1/0.35 um. The integrators' switches at S and at VCM need the same treatment.

## Floating summing node in the loop bench

S has no DC path in the integrating phase, so the operating point left it near 0.07 V. The step then forward-biased the switch junctions at S and lost 2.7% of the transferred charge at ff_hot. A 100 Gohm resistor from S to VCM now sets its DC level. The loop bench must give every capacitive node a DC level near its real one.

## Common-mode DC closure lost to leakage

The bench first held the CMFB control node through 1 Gohm, and at ff_hot the leakage of the open switches at that node won, leaving the output common mode 22 mV high. The closure is now 20 Mohm for OTA1 and 40 Mohm for OTA2, close to the refresh capacitors' average conductance at 512 kHz.

## Systematic common-mode offset from the bias mirrors

The first bias used a plain NMOS diode at about 0.55 V and a plain PMOS diode at about 1 V, while the sinks and top sources work at about 0.18 V. The current errors moved the CMFB operating point away from vbn by up to 9 mV, so the output common mode sat up to 12 mV off and the supply current rose to 13.3 uA. IB now flows through RN and a cascode into MB0, and the PMOS branch is cascoded the same way, so every mirror input works at the drain voltage of the devices it sets. The offset is within 3 mV at all three corners.

## Switch kicks on vbn

The refresh capacitors are charged to vbn, and the phase edges kicked vbn by up to 12 mV, which moved the tail current and the output common mode. A MIM capacitor on vbn (0.5 pF in OTA1, 0.25 pF in OTA2) holds the kicks to a few millivolts.

## Bias resistor length

res_high_po measures about 325 ohm per square (about 1 kohm per um at w = 0.35 um), not 2 kohm per square. The cascode bias resistors are therefore 340 to 600 um long. If the area matters, the cascode bias can move to long-channel diodes, at the cost of worse tracking across corners.
