# cap_cmim array, two groups of equal count (the limits' row mim_ratio): A and B of four
# 10 x 10 um units each, checkerboard ABAB/BABA on one bottom plate, one ring of dummy units,
# in a ptap ring.
mim_array {
    name mim_array unit {10 10} groups {A 4 B 4} dummies 1 ring sub
    pins {A topA B topB bot bot sub vss}
}
