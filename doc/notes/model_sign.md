# Canceller adding to the channel

The first whole-canceller run at tt gave 0.748 V/V at OUT with the canceller on against 0.369 V/V with it off: the
model had picked codes whose taps reproduced the channel, H = sum of w T, instead of cancelling it, although the tap
and channel currents add at the summing nodes.
Fix: the model's residual is H + sum of w T and its least squares solves for sum of w T = -H; the model test now
asks for the opposite sign on a path that lies exactly on a tap. Since the taps are linear in their codes, the same run's
off and on tones predict 0.369 V/V against 0.0100 V/V (31 dB) with the sign flipped.
