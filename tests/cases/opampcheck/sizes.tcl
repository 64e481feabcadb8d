# Stand-in op-amp sizes of catalogue cells, for the block check tests

namespace eval sizes {
    variable input_pair {pair p 0.42 0.5 4 1}
    variable loads {pair n 0.42 0.5 4 2}
    variable cmfb1_load {pair n 0.42 0.5 4 1}
    variable drivers {pair n 11.12 0.5 4 2}
    variable cmfb1_sense {pair n 5 2 16 2}
    variable cmfb1_mirror {mirror n 5 2 1:4 1}
    variable tail {mirror p 2 1 2:4:4 2}
    variable bias {mirror p 2 1 2:4:4 2}
    variable cmfb2_pair {pair p 2.005 1.005 8 1}
    variable cmfb2_mirror {mirror n 0.42 0.5 1:2 1}
    variable sources {mirror p 2 1 2:4:4 2}
    variable miller {caparray 10 2:8}
    variable zero {resarray 1.41 4 2:4}
    variable sense_res {resarray 0.35 0.51 2:2}
}
