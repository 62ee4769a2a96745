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

The whole of ``.ci/run`` took 45 minutes of wall time, and its ngspice runs 320 minutes
of CPU time, over the target of 30 minutes on 8 cores. On a 2-core machine the CPU time sets the
wall time, about 160 minutes, which is over the two hours that CI allows there. The
ripple bench's eight runs at 1 GHz take 112 CPU minutes and the notch bench's eighteen
63. Cutting their cost without cutting their rows or samples is open (the window of the
ripple bench must hold a whole period of 1 MHz, and a fit over half a period read up to 60%
away from the whole-period figure on some samples).

The handoff bench is not part of that run. It joins two slices and runs one sequencer as its gate
netlist with the gear method, and is run by ``make handoff`` at typical alone; it has not been
run on the extracted core.
