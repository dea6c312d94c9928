* Checker case: the schematic of ring_only (no device).
.subckt ring_only sub
.ends ring_only
