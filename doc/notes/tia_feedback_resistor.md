# Rf raised to centre the full-scale gain

With Rf at 2 kohm (rppd 2 um by 15.3 um, a 72 MHz closed-loop pole with Cf 1.1 pF), the extracted tap's wiring had taken the full-scale tap gain at trim 8 and ss_cold to 0.966.
Fix: Rf is 2.08 kohm (15.85 um), 3.5 % above 2 kohm, which puts the full-scale gain at 1.0 at trim 8, slow and cold. The closed-loop pole moves to 70 MHz.
The convergence runs (`make convergence`, the trim bench's deck at trim 8 on the extracted tap, build/records/convergence) were made before this change, and their reference setting read 0.96581 at ss_cold (sim_charge_tolerance.md).
