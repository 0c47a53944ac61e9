* ------------------------------------------------------------------
* no_solution.sp: a pad load with no DC solution while n_en is high
* ------------------------------------------------------------------
* Node x takes 1 + V(x)^2 V(n_en) from the B-source and gives V(x) / 1 ohm
* back, which has a real root only while V(n_en) is at most 0.25. Newton,
* gmin stepping and source stepping therefore all fail in that state.
Rpad pad 0 1k
Bx 0 x I = 1 + v(x) * v(x) * v(n_en)
Rx x 0 1
