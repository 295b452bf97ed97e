# Design failures

Each entry is a failure met while designing ullchopref, with its cause and the fix that went in.
Figures name the run that gave them and come from schematic simulations unless the entry says otherwise.

## Start-up released well below 90% of the final core current

Cause. The first start-up compared a VDD-gated PMOS pull-up against the core current sense. The
pull-up's current spread from 0.35 uA to more than 0.6 uA over the corners, against a final sense
current of about 0.5 uA, so the circuit either released early or never released at tt and ff.

Fix. The sense copy now flows into a diode (MS4) that is mirrored four times (MS3) into an rppd of
0.93 MOhm, so the threshold tracks the core resistors over the resistor corners. In the start-up
transients at tt, slow_cold and fast_hot (startup cell with the core and a bench amplifier) it
releases at a sense current of 0.29 to 0.46 uA against a final 0.5 uA, which is 60 to 84% and not
the 90% that the plan asked for. The coarse path of Gm5 covers the slewing that the plan's 90% was
meant to avoid (design review R7), and the row settle judges the result.
