# Top-plate window glitch and overlap

With the track windows shared among the taps, the delay bench counted two top-plate windows per path and frame:
the top-plate window was the AND of the enable-clock product and its copy two gates later, which filters only
pulses of under two gate delays, and a 0.2 ns pulse passed at the start of the next CK-low half while the
bottom-plate window, filtered over three gates, stayed shut. Deriving the top-plate window as an OR of the
bottom-plate window and its delayed copy removed the pulse but closed it 0.17 ns after the bottom plate, past the
opening of the same path's release window at delay code 0 (21 overlaps in 80 ns at tt).
Fix: the top-plate window is the bottom-plate window two gates later (68 ps at tt), so it can pass nothing of its
own, and the delayed AND of every window has five stages instead of three, so a release window opens 137 ps after
the top-plate window of its path closes at tt. The runs were hand runs of the one-tap bench over 80 ns.
