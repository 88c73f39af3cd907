# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Bias loop oscillated with the crystal removed

The first core had no capacitor of its own between XIN and XOUT. With the crystal's C0 present the bias loop (gate, XOUT, low-pass, follower, RBIAS) was stable, because C0 acts as a Miller capacitor across the gain device. The drive runs take the crystal away, and there the loop oscillated near 330 kHz with XOUT reaching 20 mV, so the measured Rn was meaningless. The core now carries its own 1 pF MIM capacitor C3 across the pins, and C1 and C2 were made smaller to keep the load capacitance at 3.2 pF. The loop is then stable with or without the crystal (core_loop bench, 88 degrees at tt with C0).

## Long-channel NMOS load did not simulate at ss

The level shifter's load was first one nfet_01v8 of W = 0.42 um and L = 50 um. The kit's models stop at L = 20 um, so ngspice found no model. Three devices of L = 20 um in series at W = 0.42 um then hit a bin whose PCLM is negative at the ss corner, and ngspice stopped with a fatal parameter check. The load is now three devices of W = 0.55 um and L = 20 um in series.

## Schematic generator swapped PMOS drain and source

The first version of cells/draw_schematic.py placed the drain label at the top pin of every transistor symbol. The PMOS symbols have their source at the top, so every PMOS came out with drain and source exchanged in the netlist. The generator now knows the pin positions of each symbol, and tests/test_schematics.py checks that every committed schematic is what the generator types out.
