Bench run times
===============

Every bench runs as one ngspice process on one thread, and the sign-off runs as many of them at
once as the machine has cores. The LO edges set the time step, so a bench costs what its
microseconds of running LO cost, and the ripple bench most of all, since it runs the LO at 1 GHz
for a whole period of the 1 MHz ripple. The LO benches now open their windows 50 ns after the LO
starts, and their tolerances come from the convergence runs in the design notes.

The table gives the CPU time (user and system) of each bench at each corner, the nominal run and
the mismatch samples together. Each deck prints its process's CPU time at its end
(``tools/cpu_seconds.sh``), because ngspice's own run-time report gives elapsed times, which the
earlier tables used. The table was written by ``python3 tools/cpu_table.py
build/signoff/bosun_notch`` from the run of ``signoff run signoff/bosun_notch.toml`` that
``.ci/run`` made on a clean clone of commit 6dd0734 on the 8-core machine that runs CI.

.. include:: runtime_table.rst

The whole of ``.ci/run`` on that clean clone took 81 minutes (4837 s) of wall time on the
8-core machine, which four ripple runs outside CI shared at the lowest priority, against the
aim of 30 minutes. Its ngspice runs took 30214 s (504 minutes) of CPU time: the ripple bench's
eighteen runs 201 minutes of it, the notch bench's eighteen 66, the tiastart bench's three 60
and the steer bench's three, now with four lags each, 50. The planted faults took 188 s after
the benches, and the core's configuration 6 minutes after those. On 2 cores the CPU total alone
comes to about 4.2 hours, twice CI's limit; no two-core run was made.

Against the run of commit 4807164, before the LO buffers were drawn, the steering benches took
twice their CPU time for twice the lags (45, 90, 115 and 135 degrees in place of 45 and 90), and
the model bench a third more for its reference at 135 degrees. The benches that run the slice
with the LO took 2 to 18% less, with the drawn buffers' extracted devices in place of the
schematic ones and their estimated wire loads (notch 3955 s against 4494 s, tiastart 3615 s
against 4270 s).

The ripple bench in CI keeps chgtol 1e-12, whose figures are not converged. With ngspice's own
tolerances, which the ripple figure needs, one ripple run took 2200 to 2560 s of CPU on the core
with the drawn LO path (copies of the row's eighteen runs outside CI, design notes), so those
runs would add about 520 CPU minutes to the table's total. On 8 cores that is more than CI's two hours can
hold, and the ripple rows stay open.

The model bench's CPU time is that of its five ngspice decks (block runs and the two transistor
references); its Verilator build, with the harmonic solve, adds about 90 s of CPU a corner (one
build outside CI) that the table does not count.
The flow bench runs the OpenROAD flow, about a minute on two threads, when ``build/flow`` is not
up to date.

The slice benches simulate the extracted core. Magic extracts every finger of a transistor as a
device of its own, and with 714 such devices in place of the schematic's 112 the notch bench
took 1384 s at typical; with the fingers merged and the coupling capacitors under 1 fF split to
ground (``tools/merge_fingers.py``) it took 159 s, against 107 s for the schematic core in the
same conditions (``signoff sim`` at typical, a loaded machine, elapsed times of the earlier
options, comparable with each other only).

Every transient bench selects ngspice's KLU solver (``.option klu``). On a copy of the nominal
ripple run at typical (extracted core, 32 um switches) cut at 2.25 us, KLU gave the same output
waveforms (within 1e-10 V) in 84 s of analysis against 103 s with the default solver, both on the
same loaded machine. The noise bench keeps the default solver, because KLU breaks .noise.

The handoff bench is not part of these runs. It joins two slices and runs one sequencer as its
gate netlist with the gear method, and is run by ``make handoff`` at typical alone. On the
extracted core it took 581 s of analysis (elapsed, held to two cores beside a two-core CI run,
with the earlier options).
