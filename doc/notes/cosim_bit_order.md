# d_cosim vector bit order

The first co-simulation of the phase generator left every output low: d_cosim hands over the first node of an XSPICE list as the most significant bit of the Verilog vector, so CKL drove dsel[11] and the clock never reached the logic.
Fix: the wrapper declares its vectors ascending (pins_in[0:13], pins_out[0:24]) and maps them bit by bit, so list position and bit index agree; the co-simulation bench checks the ring order and the release codes of all four taps.
