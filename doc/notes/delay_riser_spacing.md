# Metal4 risers in the delay cell's reset array

The first DRC run of the drawn delay cell found two M4.b errors (0.20 um against 0.21 um) in the reset array, one on each side. The riser from the reset switch's array node ran beside the riser that carries the same node up to the top-plate via in the channel, and Metal4 spacing holds within a net where two wires run side by side without merging.
Fix: the reset switch moved 0.1 um to the left, which leaves 0.30 um between the two risers.
