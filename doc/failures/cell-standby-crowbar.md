# Delay cell: crowbar current with EN low

## 1 Case

The standby bench at fast (EN low, schematic) printed 237 uA against the stretch limit of 10 nA. Separate supplies for each block in a scratch copy of the core put 230 uA in the ring and 6.6 uA in nbm_delay, with the loop, the trim array and the neuron at a few nA each.

## 2 Cause

With EN low the trim array pulls VBP to VDD, so every trip load is off. A cleared cell's ramp is at ground and its trip NMOS is off too, so the trip node floated to a middle level and the TAP inverter conducted.

## 3 Fix

Two minimum PMOS devices in series hold the trip node at VDD while NRST is low. The one gated by LAUNCH blocks the pull-up in the launch cell, whose fired ramp holds its trip node low. The standby bench at fast then printed 387 nA, of which 330 nA is leakage of the ring, and the function bench at typical still printed code_128 = 134.
