# Delay cell: crowbar current with EN low

## 1 Case

The standby bench at fast (EN low, schematic) printed 237 uA against the stretch limit of 10 nA. Separate supplies for each block in a scratch copy of the core put 230 uA in the ring and 6.6 uA in nbm_delay, with the loop, the trim array and the neuron at a few nA each.

## 2 Cause

With EN low the trim array pulls VBP to VDD, so every trip load is off. A cleared cell's ramp is at ground and its trip NMOS is off too, so the trip node floated to a middle level and the TAP inverter conducted.

## 3 Fix

Two minimum PMOS devices in series hold the trip node at VDD while NRST is low. The one gated by LAUNCH blocks the pull-up in the launch cell, whose fired ramp holds its trip node low. The standby bench at fast then printed 387 nA, of which 330 nA is leakage of the ring, and the function bench at typical still printed code_128 = 134.

## 4 Standby on the drawn ring

The standby bench at fast of the CI run of commit 79d8adc, on the extracted ring, printed 203.1 nA against the stretch limit of 10 nA. A hand-run copy of that deck, with a 0 V source in the supply of each block of the core and every drawn device's drain current averaged from 1.5 to 2 us, split it as the table below gives.

| Part                                                   | Current  |
|--------------------------------------------------------|----------|
| ring with its tap buffers (nbm_ring, extracted)        | 141.6 nA |
| translinear loop (nbm_tl)                              | 14.2 nA  |
| neuron (nbm_neuron)                                    | 6.3 nA   |
| trim array and bias (nbm_bias)                         | 4.5 nA   |
| release replica and its source                         | 2.3 nA   |
| kit cells of the top level, not split further          | 34.2 nA  |

Within one cell of the ring and its buffer (cell 5), the devices that hold the whole supply while EN is low carry about 8.8 nA together. The trip device Mtrip (two fingers of 0.25 by 0.3 um) carries 3.9 nA, since Mpark holds the trip node at VDD while the ramp is held at VSS. The buffer's output PMOS (1 by 0.13 um) carries 2.5 nA, Mtap_p (0.3 by 0.13 um) 1.0 nA and the charge-enable path about 1 nA. A device's current that only passes on the leakage of another in series is counted once.

The parts outside the ring draw 61.6 nA on their own, above the stretch limit, so longer minimum-length devices in the ring and its buffers cannot meet it alone. The limit needs the supply of the ring and its buffers cut while EN is low, or thick-oxide devices in the leaking places, and the same in the loop and the top level. Section 5 gives the one cut that was made. Any change of the ring's devices needs the ring redrawn and extracted and a whole sign-off run to show that no met row moved, and the standby row stays a missed stretch row.

## 5 The tap buffer's output PMOS lengthened

Of the leaking devices of section 4, the tap buffer's output PMOS is the only one outside the cell's timing path, since it drives only the tap output to the control. Its length was raised from 0.13 to 0.26 um in the schematic and the layout script. The same hand-run deck with that device lengthened in the extracted netlist printed 170.4 nA, of which 108.8 nA in the ring, so each buffer leaks about 2.0 nA less. After the ring was redrawn and re-extracted, `signoff run signoff/nbm_ring.toml` passed with the mean cell delay unchanged within 0.01% at every corner. The standby bench at fast of the CI run of commit 4e5df3e printed 170.35 nA, against 203.11 nA before, and no other row of that run moved out of its limits.

The remaining minimum-length leakers, Mtap_p and the charge-enable devices, set the cell's decision and its switch, and the trip device sets VTR, so none of them was changed.
