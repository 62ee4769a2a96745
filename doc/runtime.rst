Bench run times
===============

Every bench runs as one ngspice process on one thread, and the sign-off runs as many of them at
once as the machine has cores. The table gives the CPU time of each bench at the typical corner,
read from the ngspice analysis time in its log, for the run named below; samples are the
mismatch samples that a row draws at that corner. The slice benches with the LO running cost
most, because the two LO buffers set a time step of about 20 ps while the LO runs.

The table was made by ``python3 tools/cpu_table.py build/signoff/bosun_notch`` after the run
RUNTIME_RUN, on the 8-core machine that runs CI.

.. include:: runtime_table.rst

The whole run took RUNTIME_WALL of wall time and RUNTIME_CPU of CPU time there. On a 2-core
machine the CPU time sets the wall time, about RUNTIME_TWO.
