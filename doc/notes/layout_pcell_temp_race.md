# Layout faults: two drawings at once deleted each other's PCell code

The clean-clone CI run of the revision that added the drawn tap ended SIGNOFF FAIL on fultap_tap.toml: the build
of the layout fault delay_layout_slip stopped with `make: *** [build/gds/fultap_delay.gds] Error 1`, although
`make layout` on the same patched copy passes on its own. `signoff run signoff/fultap_tap.toml --only faults` in
a fresh clone failed the same way, this time in fultap_dac.py: the kit's PCell library could not find
`ihp/via_stack_code.py`.

Cause: the kit's PCell loader writes each preprocessed PCell module to `<temp folder>/<module>_pre.py`, imports it
and deletes it. signoff builds the two layout faults side by side, and each build draws both cells, so two or four
loaders wrote, imported and deleted the same files in /tmp at the same time.

Fix: layout/pcells.py gives each run a temp folder of its own before it loads the kit's library. With it the same
`--only faults` run passed three times in a row (both faults caught, 8 s each).
