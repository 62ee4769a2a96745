Bench run times
===============

Every bench runs as one ngspice process on one thread, and the sign-off runs as many of them at
once as the machine has cores. The table gives the CPU time of each bench at the typical corner,
read from the ngspice analysis time in its logs. The runs at typical are the nominal run and the
mismatch samples that a row draws there. The slice benches with the LO running cost most,
because the two LO buffers hold the time step near 20 ps while the LO runs.

The table was written by ``python3 tools/cpu_table.py build/signoff/bosun_notch`` from the run
of ``signoff run signoff/bosun_notch.toml`` that ``.ci/run`` made on a clean clone, on the 8-core
machine that runs CI, which ended SIGNOFF OPEN.

.. include:: runtime_table.rst

The tiastart and startup decks run several analyses, and their rows add the time of each.

The whole of ``.ci/run`` took 23.5 minutes of wall time and 134 minutes of CPU time. Scaled from
the typical runs, about a quarter of it went to the ripple bench's eight runs and two fifths to
the notch bench's eighteen.
The last bench to finish was tiastart, whose three runs start late and take about 9 minutes
each. On a 2-core machine the CPU time sets the wall time, about 70 minutes.

The handoff bench is not part of that run. It joins two slices and runs one sequencer as its gate
netlist with the gear method, and takes about 14 CPU minutes at typical, so it is run by
``make handoff`` at typical alone.
