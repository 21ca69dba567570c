* Sactick: the time-step control of every deck whose ring frequency enters a figure (design
* review V3, W1). One place: plain decks include this file and run `tran $&tstep_max ...` in their
* .control part; benches/whole_decks.py reads the same lines.
* tstep_max: the cap. Outside the measuring windows ngspice's truncation-error control never acts
* on the rings: their nodes hold a few fC, far below the charge tolerance chgtol (1e-14 C, the
* default), so every step sits at the cap, the transient is a fixed-step map, the HRRO reads
* 0.7..0.95 % low (trapezoidal, h^2) and its period can lock to a whole number of steps
* (15 x 200 ps at -25 C: doc/failures.md F14, F17).
* chgtol_window: where an HRRO frequency is read (a trim's run-mode window, the final run's output
* periods) the decks set `option chgtol` to this value and back to 1e-14 after it, so that the
* truncation-error control takes the step down where the ring's nodes switch. 1e-17 read within
* 0.2 % of a 50 ps cap at -25, 27 and 125 C at tt, no locked period (`make converge`, step 4).
* 3e-17 since issue 20 (doc/failures.md F36): on a trim's run-mode window made 1 us long at tt
* 50 C (scratch runs, the analog top of commit 68bcaf5) the HRRO read 0.10 % under a 25 ps cap
* with chgtol 1e-17 (1e-17: 0.077 %, 1e-16: 0.14 %), period spread 5.0 ps (no lock), at 0.82 of
* 1e-17's Newton iterations; trims and final runs read the HRRO under the same setting, so the
* trimmed output keeps far less of that than the 0.10 %. `make converge` was not rerun with it.
* chgtol_recal: the whole bench's recalibration run (appended to its final run; benches/recal.py
* alone too) needs no absolute accuracy, only no lock: its figure is the output periods' shift
* against a reference under the same setting, and a period locked to a whole number of steps reads
* no shift at all (doc/failures.md F14, F16). The fine window's setting (1e-17 then) cost about
* 3.4 times a coarse microsecond, too much for its ~22 us; 1e-15 broke the fifteen-step lock at
* -25 C tt on the HRRO alone (336.25 MHz, period spread 55 ps, where the locked run read 333.33)
* at about 1.4 times a coarse microsecond. The bench checks it in each run (hrro_period_std_ps).
* At ff_hot (HRRO period about 14.1 steps of 200 ps) 1e-15 was not enough: with the rail flat
* within 1 uV the output periods under it wandered 1002.8..1005.4 ns (0.26 %) and recal_dev_pct
* read 0.202; 3e-16 read 0.079 with a 0.14 % wander, 1e-16 read 0.059 with periods within 0.07 %
* of each other before the request, the deviation that the rail's mode step predicts (0.154 mV at
* 0.35 % a mV), at 1.36 times the recalibration leg's analysis time of 1e-15 (doc/failures.md
* F27).
.csparam tstep_max=200p
.csparam chgtol_window=3e-17
.csparam chgtol_recal=1e-16
* trtol_coarse, trtol_window: ngspice's truncation-error factor (its default 7) outside and inside
* the windows above (window and recalibration alike); whole_decks.py sets both with each chgtol.
* Outside the windows the rings ride the cap whatever trtol is; what trtol 7 still cut there was
* the steps on the nodes with real charge that the level shifters' clock drivers switch (their
* clock pins and wire, 24..48 fF behind a kit buffer) and the supplies' decoupling (doc/failures.md
* F36). 15 takes those steps back to the cap.
.csparam trtol_coarse=15
.csparam trtol_window=7
