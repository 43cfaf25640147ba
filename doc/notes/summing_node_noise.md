# Noise added at the summing node, an estimate

The canceller adds noise to the receive current at SUMP/SUMN from three sources. The DAC units sit on the summing
nodes at every code, the TIA loads them with its sinks and Rf, and every DAC at a non-zero weight passes on the
charge that the delay cells' switches sample onto the hold nodes. ngspice has no periodic noise analysis and its
devices are silent in transient, so the figure below is an estimate. The continuous-time part comes from
`.noise`, and the sampled part is worked out by hand from the delay cell's capacitances.

## What ran

benches/noise.sp holds the bias block, the TIA and four DACs from their schematics, the mixer's 10 kohm and 0.5 pF
per side on SUMP/SUMN, and 2 pF on each output, as the TIA's AC deck and the macro benches set them. A hold node is
driven through capacitors only, so each one sits at VCM through 1 pF, the delay cell's K in the release half, with
a noiseless 1 Gohm shunt for the operating point. The four DACs take code +31, then code 0. `.noise` runs at
OUTP - OUTN from 0.25 to 20 MHz and from 0.25 to 10 MHz, 0.125 MHz apart, and the output noise is referred to the
summing node as a differential current i(SUMP) - i(SUMN), through the transimpedance that the cancel bench
measures (about Rf). The mixer's resistors stay noisy because they set the TIA's noise gain, and their own share
is taken out of the canceller's figure.

The deck ran directly in ngspice 45 at tt, ss_cold and ff_hot, each from a folder whose corner.sp holds the .lib
lines, .temp and supply parameters of a sign-off run header of this revision: the delay bench's at tt, the drawn
tap's tapcell runs at ss_cold and ff_hot. `make noise` repeats it with the headers of three stability runs, and
a trial of its recipe in a scratch folder printed the same figures to the last digit. One corner takes 3 to 4
minutes of one core, most of it in the operating points.

KLU stops `.noise` with "Noise simulation is not (yet) supported with 'option KLU'" and leaves no noise plot, and
the sign-off configuration puts `method=gear klu` in every deck's header. On a small deck a `.option sparse` after
`.option klu`, or `option sparse` in the control section, selected Sparse 1.3. The noise deck does both, and each
of its five analyses per corner logged "Using SPARSE 1.3 as Direct Linear Solver" and none KLU. A copy of the deck
with KLU in place of Sparse stopped with the error above, printed no figure and exited with status 1.

With Sparse, gmin and source stepping fail on this deck and ngspice falls back to its transient operating point
at every analysis. The deck checks the bias current and the summing-node and output CM before it prints a figure.
At tt it reached SUM CM 0.2171 V and OUT CM 0.2441 V, against 0.2173 and 0.2441 V at the stability bench's
operating point (gear, KLU) in runs of this revision. At ss_cold SUM CM was 0.191 V (stability bench 0.190 V) and
at ff_hot 0.247 V (0.248 V), each about 30 mV under VOCM.

## The rppd resistors are not silent

The kit's rppd is an r3_cmc OSDI device, and a silent model would make every figure here optimistic. A copy of Rf
off the circuit, fed 1 uA, gives its resistance at the corner, and the deck compares Rf1's own contribution,
referred to the summing node, with sqrt(4kT/R).

| Corner | R of Rf | sqrt(4kT/R) | Rf1 referred to SUM, 5 MHz | Ratio at 1 and 10 MHz |
|---|---|---|---|---|
| tt | 2083 ohm | 2.821 pA/rtHz | 2.896 pA/rtHz | 1.027, 1.025 |
| ss_cold | 2274 ohm | 2.480 pA/rtHz | 2.546 pA/rtHz | 1.028, 1.024 |
| ff_hot | 1897 ohm | 3.229 pA/rtHz | 3.325 pA/rtHz | 1.030, 1.028 |

The 2.5 to 3 % above 4kT/R is the part of Rf's noise current that enters at the TIA output, whose closed-loop
impedance is not zero. A hand run of one rppd of Rf's size alone, with its node held only by a noiseless 1 Mohm,
gave 5.864 nV/rtHz against sqrt(4kTR) = 5.876 nV/rtHz.

## Continuous-time part (.noise)

The canceller's figures exclude the mixer's two 10 kohm resistors, whose own current noise is given beside them
(1.82 pA/rtHz at tt, sqrt(2 x 4kT/10k)). Densities are at code +31.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| transimpedance at 5 MHz | 1.985 kohm | 2.166 kohm | 1.796 kohm |
| density at 1 MHz | 31.7 pA/rtHz | 26.2 pA/rtHz | 38.4 pA/rtHz |
| density at 5 MHz | 25.3 pA/rtHz | 21.3 pA/rtHz | 30.1 pA/rtHz |
| density at 10 MHz | 24.4 pA/rtHz | 20.6 pA/rtHz | 28.9 pA/rtHz |
| density at 20 MHz | 24.0 pA/rtHz | 20.3 pA/rtHz | 28.4 pA/rtHz |
| rms 0.25 to 10 MHz, code +31 | 84.0 nA | 70.1 nA | 100.4 nA |
| rms 0.25 to 20 MHz, code +31 | 113.6 nA | 95.3 nA | 135.0 nA |
| rms 0.25 to 10 MHz, code 0 | 82.9 nA | 69.1 nA | 99.0 nA |
| rms 0.25 to 20 MHz, code 0 | 112.6 nA | 94.4 nA | 133.9 nA |
| mixer resistors alone, 0.25 to 10 MHz | 5.7 nA | 5.2 nA | 6.2 nA |
| OUTP - OUTN, 0.25 to 10 MHz, code +31 | 167 uV | 152 uV | 181 uV |
| OUTP - OUTN, 0.25 to 20 MHz, code +31 | 223 uV | 203 uV | 241 uV |

Code 0 differs from +31 by about 1 %, because every unit keeps its tails and its drains on the summing nodes at
every code and the hold nodes carry no noise in this deck. The shares of the noise power from 0.25 to 20 MHz at
code +31, summed by block from the input-referred device totals that the deck prints, are below. The
output-referred totals of OSDI devices in ngspice's integrated plot are not used: in a one-resistor deck the rppd's
read a figure of the input-referred list, while its spectrum and its input-referred total were right.

| Block | tt | ss_cold | ff_hot |
|---|---|---|---|
| DAC unit tails (XMTP, XMTN) | 26.2 % | 24.5 % | 27.8 % |
| fixed summing-node sinks (XMS5, XMS6) | 20.3 % | 19.7 % | 20.0 % |
| controlled summing-node sinks (XMS7, XMS8) | 15.7 % | 15.9 % | 15.1 % |
| TIA input pair | 12.3 % | 12.8 % | 12.6 % |
| DAC degeneration resistors | 9.7 % | 10.1 % | 9.3 % |
| DAC input pairs | 6.6 % | 6.9 % | 6.5 % |
| TIA first-stage loads | 6.0 % | 6.5 % | 5.6 % |
| Rf, both sides | 2.5 % | 2.8 % | 2.4 % |
| mixer resistors | 0.5 % | 0.6 % | 0.4 % |
| all others | under 0.3 % | under 0.3 % | under 0.3 % |

The noise is set by the currents that the DACs return through the summing nodes: about 0.62 mA per side flows in
the DAC tails and the sinks, and these carry over 60 % of it.

## Sampled part (kT/C, by hand)

Each release brings one path's sample and the reset array onto the hold node. Per side, the track switch leaves
kT·Cs(t) of charge noise on the path, the array reset leaves kT·(15 - t)·Cu, so each update adds a charge of
variance kT·K whatever the trim, with K = Cs0 + 15·Cu = 1.003 pF from the delay cell's netlist. With the hold
capacitance Ch = βK/(1 - β) the hold node follows y[n] = (q[n] + Ch·y[n-1])/(K + Ch), and held for one clock
period T its one-sided density per side is

    S(f) = 2 T kT K / (K + Ch)^2 · sinc^2(f T) / |1 - β exp(-j 2π f T)|^2,

which is 2 T kT/K at low frequency, whatever β. The two sides add, and a DAC at full scale turns the differential
hold voltage into summing-node current by Gm_FS = G_FS/(a·Z_T), with a = Cs(8)/K = 0.881 the delay cell's DC
gain at trim 8, G_FS taken as 1.0 V/V, and Z_T the transimpedance at 5 MHz from the deck. β is the hold-pole fit
of the sign-off delay runs (0.226, 0.258, 0.232). The four taps' samples are independent, and a tap at weight w
contributes (w/31)² of its full-scale power. At code 0 the two halves of every group take the hold node with
opposite signs and the LSB unit's gates sit at VCM, so the sampled part cancels.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| hold node, per side, rms | 51 uV | 45 uV | 55 uV |
| hold node, differential density at 1 MHz | 7.2 nV/rtHz | 6.6 nV/rtHz | 7.9 nV/rtHz |
| Gm_FS | 572 uS | 524 uS | 632 uS |
| four taps at +31, density at 5 MHz | 8.2 pA/rtHz | 6.9 pA/rtHz | 9.9 pA/rtHz |
| four taps at +31, 0.25 to 10 MHz | 25.6 nA | 21.5 nA | 30.9 nA |
| four taps at +31, 0.25 to 20 MHz | 36.1 nA | 30.3 nA | 43.6 nA |

The capacitances are the drawn values, and cap_cmim's corner spread and the wiring of the extracted cell are left
out. The estimate counts the noise of the 25 ohm TX source within the track switch's kT/C, and it does not treat
the clock jitter, the switch charge injection or the hold node's noise while a release window is open.

## Estimate

Added in power, the canceller's noise referred to the summing node is:

| Four taps at | Band | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| +31 | 0.25 to 10 MHz | 88 nA | 73 nA | 105 nA |
| +31 | 0.25 to 20 MHz | 119 nA | 100 nA | 142 nA |
| 0 | 0.25 to 10 MHz | 83 nA | 69 nA | 99 nA |
| 0 | 0.25 to 20 MHz | 113 nA | 94 nA | 134 nA |

At tt and full scale this is 175 uV rms at OUTP - OUTN from 0.25 to 10 MHz, 52 dB under a full-scale output
(200 mVpp differential). The sampled part is a hand estimate and the rest is a small-signal analysis of the
schematic at its operating point, so neither stands for a measured or simulated noise of the clocked circuit.
