# Comparisons inside .control

The first cosimulation deck ran its transient and then failed with "ambiguous output redirect",
leaving the hit count unset. Inside a .control block ngspice reads `>` as output redirection, even in
a `let` expression. The comparisons are written with `gt` instead (`let above = v(inject_hv) gt half_vdd`).
