* ring_sub: a ptap ring; no device, one port.
.subckt ring_sub sub
.ends ring_sub
