# tiles/check: the layout checker (not built yet: issue 3)

Runs in Magic on every built cell of every block, reading the layout and Magic's extraction,
never the generators' own numbers (plan §3.3). What it must check, with the rule added by the
second review (case 5, `doc/design_review.rst`):

| invariant | how | fails on |
|---|---|---|
| labels | every port of CELL.spice has a label on metal in the top cell, on a shape of that net | a missing, misspelled or unattached label |
| centroid | devices grouped by **all** their terminal nets (collector, base and emitter; drain, gate and source), tied-off dummies (every terminal on one net or a rail) left out; the area-weighted centre of each group of one array agrees with the others to 0.005 um | a group off by one grid step; two groups that share a collector rail and differ in base or emitter |
| dummies | in each row and column of an array, the end devices have every terminal tied off | an end device that carries signal |
| rings | the ring's tap diffusion is one closed loop around every device, every side contacted to the metal of a labelled supply port | a gap, a missing side, a side without contacts, no ring where the dict asks for one |

Planted faults (patches under `tests/faults/`, first lines saying they are deliberate test
bugs): ring removed from hbt_quad; one ring side cut; ring contacts removed; ABBA drawn as
AABB, once with separate collectors and once on a pair whose collectors share a rail; an end
dummy wired as a signal device; a pin label dropped.
