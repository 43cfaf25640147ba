# Logic bench of the phase generator

The logic bench runs two Icarus testbenches on the phase generator's RTL and prints their counts as logic.failures and logic.unknown_outputs. Both run in about four seconds and need no corner.

The self-checking testbench judges the outputs in the middle of every clock half against a reference of the DSEL synchroniser and of the code load on entry to phase 0. In every CK-high half each tap must release exactly one path, path p in phase p+1+k for code k, and nothing is released in reset or in the ring's first CK-high half after it. Consecutive releases of a tap must deliver samples one period apart, except at a code step of m, where exactly m samples are skipped or repeated. Track bits may change only on a rising edge and release bits only on a falling edge. A second copy of the design sees every DSEL field above 4 replaced by 4, and its outputs must equal the first copy's in every half.

The stimulus covers the following cases:
- every DSEL value from 0 to 7 on every tap,
- all 56 steps between two values from 0 to 7 on each tap, each applied in the five phases and in both clock halves (560 changes),
- the ring register forced to each of its 32 states, after which the ring must be one-hot within five rising edges and advance by one stage per period,
- RSTN asserted in every phase and half (30 resets), then released within the same half with no clock edge in between, or two periods later in either half.

The outputs must be low 10 ps after RSTN falls and at every sample while it is low. After a release the ring must stay idle for two rising edges and enter phase 0 on the third.

A path released while it tracks cannot occur at this level, because track bits are gated with CK low and release bits with CK high. The edge checks above cover what a slip in the RTL would change instead. After reset a tap with code k releases k paths that have not tracked since reset, so the sample-order check starts with the first path that has. The saturation of DSEL in the code load cannot be seen at the outputs, because the rotation already treats codes 4 to 7 alike, and a slip in that compare leaves both benches passing.

The reset test runs 48 copies of the design from their power-up state. They cover three clock modes (running, stopped low until late in reset, stopped high until after the release), eight DSEL patterns that give every tap every value, and DSEL known or X before reset. Each copy is sampled every half period from 10 ps after RSTN falls to 40 periods after the release, 4720 checkpoints in all, and every output bit that is X or Z at a checkpoint counts once.

The benches gave the following counts on this revision's RTL and on the planted fault that loads the codes on entry to phase 4.

| RTL                             | logic.failures | logic.unknown_outputs |
|---------------------------------|----------------|-----------------------|
| as committed                    | 0              | 0                     |
| code loaded on entry to phase 4 | 9260           | 0                     |
