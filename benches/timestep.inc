* Sactick: the maximum time step of every deck whose ring frequency enters a figure (design
* review V3). One place: plain decks include this file and run `tran $&tstep_max ...` in their
* .control part; benches/whole.py reads the same line. At 200 ps (trapezoidal, reltol 1e-3) the
* 3-stage HRRO reads about 0.5 % low against a 10 ps step (doc/failures.md F2); trim and final
* run, and every ratio figure, share it. `make converge` records the difference at 50 ps.
.csparam tstep_max=200p
