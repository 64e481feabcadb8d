# Reader case: a library list with comments, a blank line and a trailing comma
include = "signoff/tiles.limits.toml"

[vars]
cells = ["not_this_one"]

[library]
layout = "build/gds/{cell}.gds"
cells = [
    "vt_pair_n_w0p42_l0p5_f4_r1",   # smallest pair

    "vt_pair_p_w2p005_l1p005_f8_r1",
    "vt_ring_n_x37p3_y12p55",
]
