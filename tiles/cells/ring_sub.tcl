# A closed ptap ring in the substrate, contacted on every side, one labelled port.
load ring_sub -silent
ring {
    name ring_sub kind sub width 0.5
    enclose {0 0 10 10}
    pins {sub sub}
}
