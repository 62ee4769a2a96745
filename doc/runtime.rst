Bench run times
===============

Every bench runs as one ngspice process on one thread, and the sign-off runs as many of them at
once as the machine has cores. The table gives the CPU time of each bench at the typical corner,
read from the ngspice analysis time in its logs. The runs at typical are the nominal run and the
mismatch samples that a row draws there. The slice benches with the LO running cost most,
because the two LO buffers hold the time step near 20 ps while the LO runs, and the ripple bench
most of all, since it runs the LO at 1 GHz for a whole period of the 1 MHz ripple.

The table was written by ``python3 tools/cpu_table.py build/signoff/bosun_notch`` from the run
of ``signoff run signoff/bosun_notch.toml`` that ``.ci/run`` made on a clean clone, on the 8-core
machine that runs CI, which ended SIGNOFF OPEN.

.. include:: runtime_table.rst

The tiastart, startup and steering decks run several analyses, and their rows add the time of
each.

The slice benches simulate the extracted core. Magic extracts every finger of a transistor as a
device of its own, and with 714 such devices in place of the schematic's 112 the notch bench
took 1384 s at typical; with the fingers merged and the coupling capacitors under 1 fF split to
ground (``tools/merge_fingers.py``) it took 159 s, against 107 s for the schematic core in the
same conditions (``signoff sim`` at typical, a loaded machine, so the three are comparable with
each other only).

Every transient bench selects ngspice's KLU solver (``.option klu``). On a copy of the nominal
ripple run at typical (extracted core, 32 um switches) cut at 2.25 us, KLU gave the same output waveforms (within 1e-10 V) in 84 s of
analysis against 103 s with the default solver, both on the same loaded machine. The noise bench
keeps the default solver, because KLU breaks .noise.

The whole of ``.ci/run`` on a clean clone of commit 186a9d7 took 24.0 minutes of wall time on
the 8-core machine (1440 s), and its ngspice runs 151 minutes of CPU time; the ripple bench's
eight runs take 46 of them, the notch bench's eighteen 28 and the model bench's three 10.5. The
planted faults add 79 s after the benches. The commit before it, whose model fault reran the
notch bench at three corners, took 26.7 minutes (1602 s, faults 184 s) in one run and 30.2
minutes (1810 s, faults 192 s) in another, on a slower machine (its tests took 97 s against
75 s); the model fault now reruns one slice run at typical, and the model builds with four
jobs. An earlier run, before the model bench, the flow and the model's fault, had taken 21.6
minutes (1297 s) and 146 CPU minutes, and the run before KLU, with 32 um switches and the first
LO buffers, 45 minutes and 320 CPU minutes. Those runs differ in design and in machine load as
well as in the solver, and the share of each was not separated; the side-by-side copy above
gives the solver's share on one deck. On 2 cores the CPU time sets the wall time: ``.ci/run``
on a clean clone of commit a2751c7, with the costlier model fault, held to two cores with
``taskset -c 0,1``, took 88.6 minutes (5316 s) and gave the same figures.

The model bench's CPU time is that of its five ngspice decks (block runs and the two transistor
references); its Verilator build adds about 25 s of CPU a corner that the table does not count. The flow bench
runs the OpenROAD flow, about a minute on two threads, when ``build/flow`` is not up to date.

The handoff bench is not part of these runs. It joins two slices and runs one sequencer as its gate
netlist with the gear method, and is run by ``make handoff`` at typical alone. On the extracted
core it took 581 s of analysis (held to two cores beside the two-core CI run).
