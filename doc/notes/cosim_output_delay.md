# Phase bits 1 ns late from the co-simulation

The first delay runs counted a stray 170 ps top-plate window after every track window (75 bad frames of 75), and each track window opened only when the late bit arrived, 0.78 ns after CKB at tt. The d_cosim model adds its own output delay, 1 ns by default, to the 50 ps adc_bridge, so with CKL 0.7 ns behind CKI the track bits changed 0.3 ns after the next CK falling edge: the old path's bit was still high when CKB rose, and the top-plate window, which closes two gates after the bottom-plate one, let a runt through. Setting delay=1p on d_cosim made Icarus stop with "time reversal" errors at ss_cold whenever ngspice rejected a step just after a clock edge.
Fix: d_cosim keeps delay=1n, written out in the wrapper, and the clock buffer takes CKL right after its input stage, so the bits change about 0.9 ns after the CKI edge that closes their windows and about 0.6 ns before the next half opens. With this the tt and ss_cold delay runs counted no bad frame and no overlap.
