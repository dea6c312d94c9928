* Checker case: a subcircuit whose port list runs over a continuation line.
.subckt two a b
+ c sub
R1 a b 1k
.ends two
