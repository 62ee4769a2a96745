Design notes
============

Each entry is a failure met while the slice was designed and simulated, with its cause and the
fix that was taken. The figures named here come from ngspice runs at the corner given, either
block runs made while the cells were designed or the benches named beside them. They are
schematic runs unless the entry says that the core was extracted or that a figure is the
model's.

Mixer switch resistance
-----------------------

The plan sized the switches for about 30 ohm. With W = 32 um and L = 0.13 um the switch reads
40 ohm at typical, 61 ohm at slow_cold and 33 ohm at fast_hot (DC runs at Vgs = VDDD - 0.3 V).
A wider switch would bring typical to 30 ohm but fast_hot to about 24 ohm, where the real part of
the end-fire input is lowest. The 32 um switch was kept, because the notch bench reads the
end-fire S11 at -25 dB at typical with this switch. It was later widened to 48 um for the match
at 1 GHz and slow_cold (see "End-fire match at 1 GHz").

Bias leakage in power-down
--------------------------

The long NMOS of the bias core and its mirror outputs leak more than short devices in this kit
(46 nA for a 4/1 um device at fast_hot), and the first cut leaked 235 nA in power-down. A short
NMOS switch driven by the enable now sits in series with the degenerated branch and with each
mirror output, which brings the block to 72 nA at fast_hot.

Start-up without the start-up branch
------------------------------------

The beta-multiplier core starts from leakage alone at typical and fast_hot, so a start-up
branch that cannot inject is hidden there. It does not start at slow_cold: with the injector's
drain on the wrong net the startup bench reads 0.24 nA after 5 us. The planted fault of the
bias block is this slip, and its row is rerun at every corner.

Input pair mismatch
-------------------

The kit draws one length error per instance, whatever its width. A single 360 um pair device
per side gave a 3-sigma offset of about 1.6 mV, against the 1.5 mV that the ripple budget allows.
Each side is drawn as four separate instances, which gives 1.12 mV over 200 fixed-seed samples
at typical. The layout must keep the four segments and place them common-centroid.

Output common mode stuck at the rails
-------------------------------------

A CMFB that only turns the output PMOS off cannot pull the outputs down once the input pair is
cut off with its inputs at VDDA. Each output has a constant NMOS sink of 0.2 mA, independent of
the first stage, so the CMFB can always lower the outputs. The tiastart bench starts the outputs
and BF nodes at either rail with the hold already open.

LO kicks on the output common mode
----------------------------------

With the LO running, the raw output common mode carries about 4 mV of kicks at the LO rate,
more than the 1% band of 3 mV, and read as never settled. The tiastart figure averages the
common mode and vcm over 20 ns, eight periods of the 400 MHz LO, as the wakeup figure averages over a clock
period.

Simulation time step
--------------------

ngspice takes the printing step of .tran as its largest time step when none is given, and the
first benches, written with a 10 ps step, took 4 minutes for 1 us of LO. The benches now give a
1 ns step and maximum, and the LO edges set the steps.

Truncation tolerance with XSPICE devices
----------------------------------------

ngspice lowers trtol to 1 when a circuit holds XSPICE devices, which the sequencer's
co-simulation brings into every slice bench. The LO benches set trtol and xtrtol to 30 and chgtol
to 1e-12. In short trials trtol 30 made an LO buffer with its mixer 1.7 times faster than trtol 7,
and chgtol 1e-12 made the slice 1.3 times faster.
Against ngspice's default tolerances the notch bench at typical then reads the end-fire gain
0.21 dB higher (24.74 against 24.53 dB), S11 0.23 dB lower (-25.45 against -25.22 dB) and the
nominal depth 1.6 dB higher, small beside the margins to the limits but on the optimistic side.

That choice was wrong, and the trials could not show it, because they compared run times and the
notch figures of one nominal run but never the ripple figure. chgtol is the floor of the charge
tolerance in ngspice's truncation control, and at 1e-12 C it is larger than the whole charge of
the LO buffers' internal nodes of a few femtofarads, so those nodes had no step control at all.
The buffers' edges were then placed by the source breakpoints and the largest step alone, trtol
stopped mattering (7 and 30 gave the same ripple figure to five digits in R24), and an edge's position
in the time grid moved with the supply ripple. In the design review's runs (R24) on CI's worst
ripple sample (typical sample 1, the LO at 1 GHz) the ripple bench read 310.9 uV on I and 73.2 uV
on Q with those options, and 31.5 and 58.3 uV with ngspice's own, whose trtol is 1 with the
co-simulation in the circuit, and the notch bench's typical sample 1 moved 0.37 dB in gain and
2.3 dB in S11.

Every bench that runs the LO now takes its options from a convergence run on its worst case: the
bench's figures with the chosen options against a run with clearly tighter ones, within a bound
set small against the margin to the limit. The runs are copies of the signoff run folders of
``signoff sim signoff/bosun_notch.toml BENCH --corner CORNER``, run by ngspice in the copy with
signoff's start-up file, the copies keeping the folder's link to the sequencer's compiled logic.
A first set of copies lacked that link, so the slice never woke, and its readings were
discarded. The model bench's runs are ``signoff sim`` runs of the project and of a copy whose
steering runs take trtol 1. Each deck's options line names its run here.

The chosen options are trtol 7 with chgtol at its default in the benches with the co-simulation,
and ngspice's own tolerances (also trtol 7 with chgtol at its default) in those without it. The
tighter run is ngspice's own tolerances in the first, whose trtol is then 1, and trtol 1 in the
second. Each figure is given as chosen, tighter and, where the bench's windows were moved
earlier (see "LO running time"), with the chosen options and the earlier timing:

.. list-table::
   :header-rows: 1

   * - bench, worst case
     - figure
     - chosen
     - tighter
     - earlier timing
     - bound
   * - notch, fast_hot
     - gain, S11, depth (dB)
     - 25.390, -13.948, 112.6
     - 25.390, -13.922, 112.6
     - 25.390, -13.947, 125.2
     - 0.05, 0.5, 1 dB
   * - notch, typical sample 1
     - gain, S11, depth (dB)
     - 26.013, -15.546, 49.00
     - 26.026, -15.566, 49.94
     -
     - 0.05, 0.5, 1 dB
   * - slice, fast_hot
     - function (dB)
     - 25.399
     - 25.398
     - 25.399
     - 0.05 dB
   * - power, typical
     - total (mW)
     - 11.852
     - 11.839
     - 11.853
     - 0.1 mW
   * - steer (400 MHz), fast_hot
     - depth, gain, S11 (dB), worst of 45 and 90 degrees
     - 23.415, 25.307, -15.464
     - 23.413, 25.336, -15.467
     - 23.414, 25.307, -15.475
     - 1, 0.05, 0.5 dB
   * - steer500, typical
     - depth, gain, S11 (dB)
     - 26.480, 25.964, -16.952
     - 26.467, 25.972, -16.950
     - 26.477, 25.966, -16.938
     - 1, 0.05, 0.5 dB
   * - endfire1g, fast_hot
     - gain, S11 (dB)
     - 25.364, -14.585
     - 25.361, -14.659
     - 25.364, -14.571
     - 0.05, 0.5 dB
   * - model, typical
     - gain error, steered error (dB); the transistor references' gain and steered depth
     - 0.246, 0.854; 25.996, 24.546
     - 0.238, 0.807; 26.004, 24.592
     -
     - 0.05 dB
   * - tiastart, slow_cold
     - settling (us)
     - 0.398
     - 0.398, every case the same
     -
     - 0.02 us

The notch bench's depth at fast_hot is that of a nominal slice, whose broadside output is a
settling residue 112 dB below the end-fire output 50 ns after the flip and 125 dB below it
150 ns after. A residue 112 dB down moves a depth of 50 dB by under 0.01 dB, so the earlier
window serves every mismatch sample. The depth's own convergence run is typical sample 1, the
sample on which the design review saw the largest move; the CI run's lowest depth is slow_cold
sample 1 (46.4 dB), which was not run with the tighter options. The tiastart bench keeps its timing, since its figure is the
settling itself. The model bench's duty deck already runs ngspice's own tolerances with a 2 ps
step, and no tighter run of it was made.

The runs were made while other runs loaded the machine, so their times are not the CPU table's.
On typical sample 1 the notch bench took 249 s of CPU with the chosen options and 455 s with the
tighter ones, and the tiastart bench 1641 s at slow_cold with the chosen ones and 2643 s with the tighter ones.

LO running time
---------------

The LO edges set the time step, so a bench's CPU time follows its microseconds of running LO,
and the converged options cost about twice as much for each of them. The LO benches let the LO
run 150 ns before each window. Their windows now open 50 ns after the LO starts or element 2's
tone flips, and the decks stop at the last window's end:

.. list-table::
   :header-rows: 1

   * - bench
     - windows (us)
     - running LO (us)
   * - notch
     - 2.05 to 2.15, 2.2 to 2.3 (from 2.15 to 2.25, 2.4 to 2.5)
     - 0.3 (0.5)
   * - slice
     - 2.05 to 2.25 (2.15 to 2.35)
     - 0.25 (0.35)
   * - power
     - 2.05 to 2.1, one clock period (2.15 to 2.25)
     - 0.1 (0.25)
   * - ripple
     - 2.05 to 3.05 (2.15 to 3.15)
     - 1.05 (1.15)
   * - steering runs, each lag
     - 1.05 to 1.15, 1.2 to 1.3 (1.15 to 1.25, 1.4 to 1.5)
     - 0.3 (0.5)

The earlier timing's windows, 100 ns later, show the settling: on each bench's worst case they
read the same figures within the bounds of the convergence table above. The steering runs'
flip is the first zero crossing of element 2's tone from 1.15 us on, and the expression keeps a
whole number of half periods from rounding down to the crossing before.

Co-simulation after reset
-------------------------

After an ngspice reset the d_cosim instance reloads with no ports (mismatched XSPICE and
co-simulator input counts), and the sequencer stops. The first notch bench ran end-fire and
broadside as two runs with a reset between them, and the second run had no READY. The notch
bench now runs once: element 2 is in antiphase until 2.25 us and in phase after it, with the
flip on a zero crossing, and the two windows are read from the same run and the same mismatch
sample.

One co-simulation a process
---------------------------

A second d_cosim instance of the same Icarus design in one ngspice process loads with no ports,
as after a reset. The handoff bench, which joins two slices, therefore runs one slice's
sequencer as RTL and the other's as its gate netlist.

Time step at the control pins
-----------------------------

The wakeup bench stopped at slow_cold and fast_hot with too small a time step on the PD node, at
a clock edge: driven through 50 ohm into a few femtofarads of gate, the control pins had a time
constant under a picosecond. The bench fixture now loads PD, CLK and OTA_EN with 50 fF of
routing, and the benches that run the gate netlist use the gear method.

Time step of the wakeup bench with the drawn core
-------------------------------------------------

With the extracted core in place of the schematic one, the wakeup bench stopped at typical with
too small a time step on the PD node at 1.11 us, on an edge of the gated clock. A load of 200 fF
on the control pins, and a 1 Tohm shunt at every node, each moved the stop but did not remove
it. The bench now runs the gear method with reltol 1e-4 in place of 1e-3, which the kit's MOS
models need in such runs, and reads 1.56 us at typical as before.

Tones during the static LO
--------------------------

With the RF tones on from time zero, the 2 us in which the LO is static cost as much as the LO
running, because the tones set the step. The tones now start on a zero crossing at 1.9 us.

Sequencer in simulation
-----------------------

d_cosim gives the first node of a vector to its top bit, and the first wiring of the
co-simulation wrapper was reversed. Icarus 13 reads $isunknown of a concatenation as true even
when every bit is known, so the reset test uses an XOR reduction. Yosys writes each instance's
pins in the Liberty order, not the order of the kit's SPICE subcircuits, so the netlist step
takes its port order from stubs made from the kit's SPICE and checks every instance's node count.

Clock gate in power-down
------------------------

The clock gate that synthesis chose, a NOR2 with an inverted input, still switches its input
stage with CLK in power-down. The sequencer's gate netlist draws 0.53 uA at fast_hot with CLK
running against 0.41 uA with CLK held, a share of the powerdown figure that the bench includes.

Supply ripple over mismatch
---------------------------

With ngspice's own tolerances (trtol 1 with the co-simulation, chgtol at its default) the ripple
bench reads the row's samples as follows, each a copy of the signoff run folder of
``signoff sim signoff/bosun_notch.toml ripple --corner typical,slow_cold,fast_hot`` with the
options replaced and the window opened 50 ns after the LO starts, the LO at 1 GHz, on the
extracted core. Each cell gives the I and Q amplitudes at 1 MHz, and the figure is the larger:

.. list-table::
   :header-rows: 1

   * - corner
     - sample 1
     - sample 2
     - sample 3
     - sample 4
     - sample 5
   * - typical
     - 30.7, 57.7 uV
     - not run
     - not run
     - not run
     - not run
   * - slow_cold
     - 56.0, 95.4 uV
     - 127.4, 169.0 uV
     - 6.7, 74.5 uV
     - 165.4, 67.9 uV
     - 29.0, 51.1 uV
   * - fast_hot
     - 11.4, 10.0 uV
     - 37.0, 60.7 uV
     - 15.5, 60.9 uV
     - 69.7, 37.3 uV
     - 14.5, 45.2 uV

Typical samples 2 to 5 were stopped to leave the machine to the CI run, and the nominal runs were
not made with these tolerances. Every sample that was run holds the limit of 200 uV, and two at
slow_cold exceed the design's target of 100 uV (169.0 and 165.4 uV), so the LO chains' matching,
and then the LO supply, are still needed.

With the LO buffers drawn into the core, the same runs on the core with the drawn LO path read
as follows (copies of the run folders of ``signoff sim signoff/bosun_notch.toml ripple`` at each
corner, ngspice's own tolerances). The extracted netlist now holds the buffers' devices, so each
sample's draws fall on other devices than before, and a sample number names a new draw:

.. list-table::
   :header-rows: 1

   * - corner
     - sample 1
     - sample 2
     - sample 3
     - sample 4
     - sample 5
   * - typical
     - 154.2, 129.8 uV
     - 99.9, 10.7 uV
     - 15.9, 43.3 uV
     - 18.4, 91.5 uV
     - 7.4, 136.7 uV
   * - slow_cold
     - 203.1, 179.6 uV
     - 150.6, 7.5 uV
     - 16.6, 55.3 uV
     - 33.2, 121.7 uV
     - 18.5, 171.2 uV
   * - fast_hot
     - 88.5, 95.8 uV
     - 72.0, 27.7 uV
     - 28.5, 50.2 uV
     - 33.9, 54.9 uV
     - 24.0, 93.8 uV

Slow_cold sample 1 reads 203.1 uV on I, over the limit of 200 uV, and six of the samples run
exceed the design's target of 100 uV (typical samples 1 and 5, slow_cold samples 1, 2, 4 and
5). Each run took 2200 to 2560 s of CPU. The nominal runs read 0.3 uV on I and Q at every corner (0.33, 0.34 and 0.28 uV), as a symmetric slice should. The drawn buffers
extract alike for both elements (see "LO buffers drawn"), so the ripple comes from the devices'
mismatch and not from the wiring. The row is missed on converged figures, and the LO chains'
matching and then the LO supply are the next steps, as the plan sets out.

The tolerances were checked on two samples. trtol 3 in place of 1 read 34.1 and 62.1 uV on
typical sample 1, and 55.7 and 96.1 uV on slow_cold sample 1. The design review's runs of typical
sample 1 with the earlier window, 150 ns after the LO starts (R24), read 31.5 and 58.3 uV with
ngspice's own tolerances and 31.8 and 60.1 uV with reltol 1e-4 and a 10 ps step. The earlier
window thus agrees with the later one within 0.8 uV, which shows the bench's settling, and the
tighter run agrees with ngspice's own tolerances within 1.8 uV.

A converged ripple run took 2700 to 2880 s of CPU (233000 to 240000 time points), against 650
to 710 s with chgtol 1e-12 in the CI run, because the step control now follows every edge of the
eight LO chains. The row's eighteen runs (five samples and the nominal run at three corners)
then need about 840 CPU minutes, more than CI's two hours on 8 cores can hold beside the other
benches (see the CPU table in doc/runtime.rst), so CI's ripple bench keeps the old options, and
both ripple rows stay open in the pending list. The frequency check of the worst samples at 400
and 500 MHz, the resizing of the LO chains and the LO supply wait for a ripple run that CI can
hold. trtol 3, which read within 4.4 uV, would still need about 600 CPU minutes.

Every figure that follows in this entry was read with chgtol 1e-12, under which the LO buffers'
edges had no step control (see "Truncation tolerance with XSPICE devices"). Those figures are not
the circuit's and read up to ten times too high. The separation of the ripple paths and the
attempts were not run again with converged tolerances, because each case is a ripple run of
about 50 CPU minutes and the row's own samples came first. The conclusions that rest on them,
that the ripple comes through VDDD on the LO buffers and that the buffers' kept sizes are the
best of those tried, are therefore not shown. The figures are kept as they were read.

The nominal ripple bench reads below 1 uV at every corner, because a nominal slice is nearly
exactly symmetric. Over five fixed-seed mismatch samples the first cut read 16 to 451 uV at
500 MHz. With the LO at 1 GHz, where the design review found ripple worst, the ripple bench
(``signoff sim signoff/bosun_notch.toml ripple --corner typical``) read:

.. list-table::
   :header-rows: 1

   * - design
     - core
     - five samples
   * - BF capacitance to ground, first LO buffers and CMFB
     - schematic
     - 91 to 686 uV, four over 200 uV
   * - as above, LO buffers with a gap between phases
     - extracted
     - 48 to 439 uV, three over
   * - first LO buffers, CMFB amplifier at four times its area
     - extracted
     - 87 to 683 uV, four over
   * - as above, CMFB clamp switch MCLS 10 um wide
     - extracted
     - 87 to 683 uV, four over, each sample unchanged

The row stays open. The extracted core's samples draw differently from the schematic's, so a
sample number names a different draw on each.

The attempts after the first (each switch as four instances of 8 um, no gain) were chosen from
copies of single sample runs in which chosen devices drew no mismatch. Those copies were run by
hand outside signoff, and in every one of them the sequencer's co-simulation loaded with no
ports (ngspice: mismatched XSPICE/co-simulator input counts), so the slice never woke and their
readings are void. They pointed first at the overlap of adjacent LO phases and then at the CMFB,
and neither change helped in the ripple bench itself. The gap between LO phases (third-stage
NMOS of each LO chain at 3 um instead of 5 um, 21 to 43 ps at 0.75 V and 1 GHz over the corners)
also left the port open for a sixth of each period at 1 GHz and slow_cold, where the endfire1g
bench read S11 of -7.0 dB (130 + j2 ohm) against the project row of -8 dB, so it was put back.
The CMFB at four times its area and the wider MCLS were kept: the first halves the CMFB offset,
the second takes the enable's resistance out of the clamp, and both pass every row, with the
common-mode loop at 50 degrees or more over the corners and their crossings.

The paths were then separated on sample 2 of that run (683 uV), the extracted core with 32 um
switches and the first LO buffers. Each case is a copy of the signoff run folder of
``signoff sim signoff/bosun_notch.toml ripple --corner typical``, run by ngspice in that folder
with signoff's start-up file. The copies keep the folder's link to the sequencer's compiled
logic, which the deck names by a relative path, and in each of them the slice woke and READY
rose before the window. A device drawn nominal uses a copy of the kit's lv MOS subcircuit,
made in the build folder only, that still takes each of its mismatch draws but uses the
nominal value, so that every other device keeps its draw of the sample; the kit's own switch
(mm_ok=0) skips the draw and moves every later device's draw. The figure is the ripple
bench's own (benches/figures.py ripple):

.. list-table::
   :header-rows: 1

   * - case, sample 2
     - 0.4 GHz
     - 0.5 GHz
     - 1 GHz
   * - every device draws
     - 438 uV
     - 513 uV
     - 683 uV
   * - OTAs nominal (switches, LO buffers, network and bias draw)
     - 390 uV
     - 466 uV
     - 635 uV
   * - switches and LO buffers nominal (OTAs, network and bias draw)
     - 106 uV
     - 102 uV
     - 108 uV
   * - only the LO buffers draw
     -
     -
     - 635 uV
   * - only the switches draw
     -
     -
     - 15 uV
   * - every device draws, the LO buffers on a supply without ripple
     -
     -
     - 23 uV
   * - every device draws, core and bias on a supply without ripple
     -
     -
     - 663 uV
   * - every device draws, the VCM divider on a supply without ripple
     -
     -
     - 663 uV

So the ripple reaches the output through VDDD on the LO buffers, and mismatch between the
buffers' chains turns it into a differential output; the switches' and OTAs' own mismatch adds
little, and the common mode that the VCM divider passes on (8 mV peak to peak at the output)
is not the path. The output's static offset in the LO-buffer-only case is 2 mV, while its
ripple is 1.3 mV peak to peak, far more than the 3% of the supply that a gate drive or a switch
resistance would follow, which points at the timing of the chains. The input of the chains
is not the converter. On the worst sample of the kept design (311 uV, sample 1 of the CI run,
copies of its run folder as above), an LO source whose swing follows VDDD with its ripple read
369 uV, and LO sources behind 5 ohm in place of 50 ohm, for sharper edges at the first stage,
read 294 uV. What is left is the chains' own delay, whose change with VDDD differs from chain to
chain with mismatch.

The further attempts, on the extracted core at typical over the row's five samples, each a
``signoff sim signoff/bosun_notch.toml ripple --corner typical`` run:

.. list-table::
   :header-rows: 1

   * - LO buffer stages 1 to 4 (NMOS width; each PMOS about twice), switches
     - five samples
   * - 0.45, 1.5, 5, 12 um; 32 um switches (before)
     - 87 to 683 uV, four over 200 uV
   * - 0.45, 1.5, 7.5, 18 um; 48 um switches
     - 68 to 568 uV, three over
   * - 2.4, 4.5, 7.5, 18 um; 48 um switches (kept)
     - 123 to 311 uV, one over
   * - 20, 20, 20, 18 um; 48 um switches
     - 1056 to 2912 uV, five over
   * - 9.6, 9, 7.5, 18 um; 48 um switches
     - 353 to 1440 uV, five over
   * - 2.4, 4.5, 4.5, 18 um (a gap between phases); 48 um switches
     - 168 to 582 uV, four over

Larger first stages first lowered the ripple, as less mismatch would, and then raised it, which
the sharper input edges above do not explain; the first stages' size did not close the row. The
fix at the cause is an LO buffer whose timing does not follow VDDD, which needs a supply for the
LO buffers that does not carry the ripple (a regulator, which changes the architecture and needs
its review first). The row stays open in the pending list with 311 uV, and the kept sizes are
those of the best run.

Operating point of the startup bench
------------------------------------

At slow_cold the startup bench's operating point failed dynamic gmin, true gmin and source
stepping, and converged only through ngspice's transient fallback. The bench held both OTAs
enabled while the bias block was off, a state the sequencer never makes, because ota_on rises
with bias_en. In that state the OTA's bias line, tail and outputs have no current and are set by
leakage alone. The bench now drives ota_on from the same enable as the bias, and the operating
point converges directly at every corner.

Power-down also left nodes to leakage, and these now have a defined level. With en low the OTA
pulls its tail, the CMFB tail and its bias line to ground through minimum switches, and each
output through a weak NMOS (W 0.15 um, L 10 um, about 0.5 uA at 0.3 V), which an idle slice of a
joined group puts on the shared BF nodes through its feedback resistors. The bias block pulls the
nodes between its enable switches and its mirrors to ground. An operating point of the power-down
state at slow_cold, before this change, read the OTA tail at 40 mV and the outputs at 4 mV, all
set by leakage.

Capacitance at the BF nodes
---------------------------

With element 2's LO late by 90 degrees the elements couple through the common mode of each pair,
into which each mixer drives half its RF current. The first cut placed 10 pF across each pair,
which leaves the common mode at about 300 ohm at the LO. The network now places six 5 pF cmim
units from each BF node to ground (30 pF a node, the same differential load as 15 pF across the
pair). Six units were chosen against the lowest LO, 400 MHz, where the capacitance's impedance is
highest. The steer and steer500 benches hold it on the extracted core at every corner (the
README's results table gives the figures of the CI run), and over five mismatch samples at
typical the depth at 90 degrees read 24.8 to 25.2 dB (crossed-corner table).

The same case with the first cut's network, 90 degrees at 500 MHz and typical, read 10.8 dB and
S11 of -8.9 dB, from a copy of the steer500 run with the first cut's network in place of the
new one (the steering benches have no co-simulated logic).

The capacitance barely moves the TIA loops. The stability bench reads a differential margin of
69.8 degrees at typical for one slice, and 59.6 degrees when the same TIA serves two joined
slices (53.9 degrees at slow_cold), against 69.5 degrees for one slice with the first cut's
network. The noise estimate at typical moves from 8.72 to 8.89 dB (noise bench, schematic, with
the first cut's network substituted in a copy of the run for the first figure).

Floating node in the steering bench
-----------------------------------

The first steering runs read 16.9 dB of end-fire gain at fast_hot, 7 dB below the notch bench,
with the port at 88 - j21 ohm. The bench left the fixture's READY load floating, the operating
point failed on it, and ngspice's transient fallback dropped the initial charge of the coupling
capacitors, so they were still charging through the windows. The READY load now goes to ground,
and the same run reads 23.8 dB and 51.6 + j3.2 ohm.

End-fire match at 1 GHz
-----------------------

The design review read end-fire S11 at 1 GHz at slow_cold as -8.6 dB (port at 108 + j10 ohm)
with the first cut's network. The endfire1g bench on the extracted core reads -8.7 dB there
(107.5 + j5.3 ohm), and -23.5 and -22.6 dB at typical and fast_hot, so the capacitance from the
BF nodes to ground did not move it, as the review expected: with aligned LOs the pairs carry no
common mode. A first reading of -17.6 dB came from a run with the floating READY node described
above and is void. The real part comes from the switches, whose resistance at slow_cold (61
ohm at DC) is half again their typical value, with the LO's edges a larger share of the period
at 1 GHz.

The switches are now 48 um (24 fingers of 2 um) in place of 32 um, with the LO buffers' last two
stages 1.5 times their first size to drive them, and the mixer and the core were drawn again
(signoff/core.toml passes DRC, LVS, extraction, core_peaking and the layout fault). On the
extracted core the endfire1g bench read -14.2 dB at slow_cold (73.4 + j6.3 ohm, gain 24.1 dB,
``signoff sim signoff/bosun_notch.toml endfire1g --corner slow_cold``), before the buffers'
first stages grew, and -20.3 dB (49.7 + j9.7 ohm) after (``make crossed``); the README's results
table gives every corner from the CI run. The project row endfire_s11_1g stays at every corner.
The weakest corner is now fast_hot, with the port under 50 ohm (-14.0 dB, 33.8 + j4.1 ohm, in
``make crossed`` and the CI run). The
LO buffers' power at 1 GHz rises with the load: the power bench on the extracted core
(``signoff sim signoff/bosun_notch.toml power --corner typical``, and the CI run in the README)
read 11.6 mW at typical, against 10.7 mW in the CI run before the change.

Parallel layout runs
--------------------

``make -j8`` on a new clone failed in the mixer and network layouts with a missing file
(/tmp/via_stack_code_pre.py) in the kit's PCell library. The library writes each preprocessed
PCell module to the temporary folder under a fixed name and deletes it after loading, so two
KLayout runs at once remove each other's files. Each layout rule now gives its KLayout run a
temporary folder of its own (TMPDIR under build/tmp).

LO buffers drawn
----------------

Each LO buffer is drawn over its mixer's gate pins and mirrored with it about the centre line.
Its four chains are one drawing repeated on the switches' pitch of 14.22 um, each a column from
its input pin at the top to its output at the bottom, which drops onto its switch's gate through
6 um of Metal3, so all eight gates see the same wire. Extracted, each gate net carries 25.0 fF,
where the slice had 11.8 fF inside the core and an estimated 20 fF outside it. The core's loduty
bench (``signoff sim signoff/core.toml loduty --corner typical``, extracted core) reads every
gate's duty at 1 GHz within 0.05% of 25%, and element 2's gates within 0.001 ps of element 1's:
the two paths are mirror images and extract alike. In the clean-clone CI run of commit 6dd0734
the row lo_gate_duty reads 0.05, 0.18 and 0.23% at typical, slow_cold and fast_hot (limit 2%).

The power bench at typical then read 11.16 mW (``signoff sim signoff/bosun_notch.toml power
--corner typical``), against 11.85 mW with schematic buffers beside the extracted core and
11.66 mW with the whole slice schematic. The buffers draw 2.50 mA from VDDD in place of about
3.1 mA. The kit's MOS models give a device with pre_layout=0, which the extraction sets, 9 nm
less gate overlap (of 29 nm) than the schematic's default of 1, so the drawn buffers load
themselves less. The notch bench at typical on the same core read 25.98 dB of end-fire gain,
-15.5 dB of S11 and at least 51.5 dB of depth over its five samples, against 26.0, -15.8 and
49.0 dB in the CI run before the change.

Noise by contribution
---------------------

The noise bench breaks the output noise at 10 MHz into its sources. At typical on the schematic
the OTAs give 72.3% of the output noise power, the source resistances 12.9%, the switch
resistances 10.3% and the feedback resistors 4.5%, for an estimated 8.89 dB. With the first
cut's network the shares were 71.2, 13.4, 10.7 and 4.7% (8.72 dB). The stretch row of 6 dB would
need the OTA's input-referred noise roughly halved, which the input pair's current sets.

On the extracted core the breakdown first put 78% under "other" (noise bench at typical, before
this change): Magic numbers the core's resistors without their block, and the merged
transistors' names differ from the schematic's.
The noise bench's post script now reads the run's netlist and gives a core resistor with a node
inside an OTA to the OTA and any other to the feedback network. The bench's switch resistance
also follows the 48 um switches (27.5 ohm at typical in place of 40 ohm; a DC run of the
schematic switch at typical, Vgs = VDDD - 0.3 V, reads 27.4 ohm). With both, the noise
bench (``signoff sim signoff/bosun_notch.toml noise``, extracted core) reads 8.48, 9.00 and
8.15 dB at typical, slow_cold and fast_hot, with the OTAs at 74.2%, the sources 14.2%, the
switches 7.8% and the feedback resistors 3.8% at typical.

Model fit of the OTA
--------------------

The model takes the OTA's gain and two poles from the ratio of the differential output to the
differential BF voltage, with 1 A injected into the BF pair of the extracted core. That ratio is
not a two-pole response: at typical its real part at 10 MHz is above what any pair of real
poles allows, because the current through CF reaches the output at high frequency. A fit of
1/A as a second-order polynomial in s, weighted to equal relative error over 0.1 to 100 MHz,
gives 93.8, 4.05 MHz and 651 MHz and reads 8.8% high in magnitude at 10 MHz; a fit up to 30 MHz
gives a negative second-order term and no poles at all, so the band stays at 100 MHz. Against
the measured ratio at 10 MHz the fitted one moves the model's end-fire gain by about 0.07 dB.
Both figures come from the model bench's block runs at typical on the extracted core (a hand
run of its decks with signoff's corner header), with the model's equations evaluated once with
each ratio.

Model against the transistors
-----------------------------

The first model run (``signoff sim signoff/bosun_notch.toml model``, the model fitted to block
runs of the extracted core and compared with transistor runs of it) read at typical the
end-fire gain 0.61 dB above the transistors (26.24 against 25.63 dB), with 0.05 and 0.21 dB at
slow_cold and fast_hot, inside the limit of 1 dB. Its end-fire S11 is worse than the
transistors' (-13.5 against -18.2 dB at typical, where the transistors' port reads
40.8 + j6.4 ohm). The
model takes the BF nodes as constant over an LO period, and the node's time constant through the
switch and source is about 2.6 ns against an LO period of 2 ns; no run has separated the two
further. The steered depth at 90 degrees and 400 MHz agreed within 0.31, 1.19 and 0.85 dB.

The LO duty is read at the gates half-way between the switch's source level (VCM) and VDDD,
where half of the full overdrive is reached; at typical it is 0.251 at 400 MHz and 0.253 at
1 GHz. A hand run of the bench's duty deck at 500 MHz (typical, extracted core) reads 0.255 at
VDDD/2 and 0.252 at the level used, so the choice moves the duty by about 1%.

Steered notch at 135 degrees
----------------------------

The model first read a steered depth of 28.4 dB with element 2's LO 135 degrees late at
400 MHz, where the transistors read 24.3 dB, while it agreed within 1.2 dB at 90 degrees. The
model held each BF pair's differential voltage at zero at every frequency but baseband, and
kept the elements' coupling only through the pairs' common mode at the RF frequency, averaged
into baseband. Each BF node's 34 pF is about 6 ohm at RF + LO (810 MHz) and at 3 LO - RF
(790 MHz), as low as the pair's common-mode impedance at RF. With offset LOs the two elements'
differential currents at those frequencies no longer cancel, and each mixer mixes that voltage
back to its port with its own LO phase. That path vanishes at 90 degrees and is equal and
opposite at 45 and 135 degrees against the common-mode path, so the transistors' depth is not
symmetric about 90 degrees, while the old model's was (28.4 dB at both 45 and 135).

The model now solves each mixer as a switched conductance over the LO harmonics RF + m LO, for
m from -6 to 6, with the four BF node voltages at every harmonic as unknowns. Each pair presents
its fitted differential admittance and its fitted common-mode admittance at each tone's own
frequency, and no parameter was added. Twenty harmonics a side move the depth by under 0.1 dB.
Split into its paths at typical, the common mode alone gives 26.7, 24.3 and 26.7 dB at 45, 90 and
135 degrees, the differential harmonics alone 37.0 dB at 45 and 135 degrees, and both together
29.9, 24.3 and 24.4 dB. A lag sweep at typical (transistor runs of the model bench's steering
deck at 30, 60, 120 and 150 degrees beside the steer bench's lags, extracted core with schematic
LO buffers) reads:

.. list-table::
   :header-rows: 1

   * - lag (degrees)
     - transistors (dB)
     - earlier model (dB)
     - harmonic model (dB)
   * - 30
     - 34.10
     - 31.44
     - 33.21
   * - 45
     - 30.53
     - 28.43
     - 29.90
   * - 60
     - 28.00
     - 26.66
     - 27.53
   * - 90
     - 24.55
     - 25.40
     - 24.35
   * - 120
     - 23.53
     - 26.64
     - 23.48
   * - 135
     - 24.31
     - 28.39
     - 24.38
   * - 150
     - 26.42
     - 31.40
     - 26.57

With the same netlist the model bench reads the largest steered error over 90 and 135 degrees
at 0.20, 0.31 and 0.22 dB at typical, slow_cold and fast_hot (against 4.08, 4.03 and 4.13 dB at
135 degrees before) and the gain error at 0.24, 0.32 and 0.16 dB. The shallowest lag is
therefore near 120 degrees, not 135: the transistors read 23.5 dB there at typical, and the
model puts the least depth at 110 to 120 degrees at every corner, 22.3 dB at fast_hot, above the
limit of 20 dB. The steer benches therefore run 115 degrees as well. In the clean-clone CI run
of commit 6dd0734 (drawn LO path) 115 degrees is the shallowest lag at every corner, 23.3, 25.3
and 22.3 dB at typical, slow_cold and fast_hot, and the model row, which keeps 90 and 135
degrees, reads 0.19, 0.29 and 0.20 dB of error.

A lag also loads the two ports unequally, and the steering runs read port 1 alone. Port 2 is the
worse port when element 2's LO is late: in the same CI run it reads -13.2 and -11.4 dB at
115 degrees at typical and fast_hot, where port 1 reads -20.0 and -18.8 dB. The steering runs
now sense both ports and the S11 rows take the worse.

Verilator unrolled the harmonic loops and took more than ten minutes to compile the model, so
the model bench builds it with an unroll count of 4. The array's solve was an always_comb
block, which Verilator re-evaluated on every clock edge (18,000 solves, 33 s), and now has an
explicit sensitivity list (556 solves, 0.9 s).

Model fault
-----------

The planted fault that moves the model takes the last inverter of the 90 degree LO chain from
the second stage, so that the 90 degree gates are high for three quarters of the period. With
it applied to a copy, the model bench at typical (``signoff sim signoff/bosun_notch.toml model``,
block runs on the extracted core) fits a duty of 0.376 and a switch resistance of
6.2 ohm (the 90 degree switch is on with the LO held low) and prints an end-fire gain of
30.17 dB in place of 26.24 dB, while the transistors read 18.06 dB of end-fire gain in the notch
bench and 18.06 dB of tone gain in the slice bench (``signoff sim`` at typical on the same copy,
extracted core), both below the limit of 20 dB. The fault
entry names function_typical, the slice bench's row at typical, which is one run of about 80 s
where endfire_gain would rerun the notch bench at three corners.

Once the LO buffers were drawn into the core, the same slip in the schematic alone no longer
reached the slice benches: they simulate the extracted core, which is drawn correctly, and only
the core's LVS saw the difference. The fault now makes the slip in the buffer's schematic and in
its layout script alike, as a layout drawn to match a wrong schematic would carry it, and its
build draws and extracts the core again. The copy's core passes LVS with the slip, and its
slice bench at typical (``signoff sim signoff/bosun_notch.toml slice --corner typical``, extracted
core with the drawn LO path) reads 18.40 dB of tone gain, below the limit of 20 dB. On a copy
with the harmonic model, its model bench at typical fits a duty of 0.375 and a switch
resistance of 6.2 ohm, and the model prints 30.16 dB of end-fire gain where the transistors
read 18.43 dB; the figures above it, from the earlier model and the schematic LO buffers, are
kept as they were read.

Sequencer flow
--------------

The stock power grid of the flow needs a core at least 54 um wide for its TopMetal straps, so
at 30% utilisation the grid step stopped with PDN-0185; the sequencer is placed at 25%, which
gives a 96 um square die with the stock ring margins. The flow runs with two threads.

Reference of the LO supply
--------------------------

The LO buffers run from vlo, which the LO supply regulates from VDDD, so the switches see less
gate drive than on VDDD and grow to keep their resistance. Two references were weighed, a
fraction of VDDD through an RC filter and a bandgap, with the switches and the buffers' last
stages scaled in copies of the endfire1g run (extracted core, LO buffers on an ideal source,
1 GHz):

.. list-table::
   :header-rows: 1

   * - vlo
     - switch
     - slow_cold gain, S11
     - typical gain, S11
     - fast_hot gain, S11
   * - VDDD (the design before the LO supply)
     - 48 um
     - 25.29 dB, -20.67 dB
     - S11 -16.69 dB (CI run of 6dd0734)
     - S11 -14.68 dB (CI run of 6dd0734)
   * - 0.912 VDDD (1.040, 1.094, 1.149 V)
     - 88 um
     - 25.60 dB, -23.01 dB
     - 26.57 dB, -12.78 dB
     - 26.14 dB, -10.29 dB
   * - 1.02 V at slow_cold, 1.03 V elsewhere
     - 96 um
     - 25.39 dB, -22.64 dB
     - 26.08 dB, -15.97 dB
     - 25.55 dB, -13.39 dB

A reference that follows VDDD must size the switch at slow_cold, where VDDD and the gate drive
are lowest, and then leaves it a third lower in resistance at fast_hot, where the port already
sits under 50 ohm, so S11 there moves by 4.4 dB. A switch resistance that spreads with the
corners as it did on VDDD needs a vlo that stays near 1.03 V at every corner: the switch width
that restores the resistance at a fixed 1.04 V is 85 to 91 um at all three corners (DC runs of
one switch, source at 0.3 V). So the LO supply takes its reference from a bandgap, and the
switches grow to 96 um (48 fingers of 2 um), with the last buffer stage twice and the third
1.67 times its size, once the LO supply feeds the buffers. The runs above changed the extracted
core's devices in copies of the signoff run folder; the same sizes drawn into the core (a
drawing that is not in this tree) passed
DRC, LVS and extraction, and read 25.60 dB and -24.7 dB at slow_cold and 25.52 dB and -13.6 dB
at fast_hot in the same bench with vlo at 1.03 V.

The RC reference was also built and measured in the LO supply's first cut: precharged at the
end of the bias window, it starts at the instantaneous value of the rippling supply and drifts
by 2.4 to 3.2 mV/us through the ripple window, which reads as 20.3 dB of rejection at
slow_cold where the same run with the drift removed reads 22.8 dB.

The bandgap is an untrimmed Banba reference of 0.800 V with its own start-up. Over 30 fixed
seeds at typical (plain ngspice runs of its schematic with the kit's mismatch libraries, made
while it was designed and not kept in the project) its output spreads by 1.9% (three sigma), most of it from its amplifier's
offset, so vlo spreads alike. At the top of that spread the pass device keeps 70 mV at the
ripple bench's 1.12 V trough at slow_cold, and at the bottom the switch resistance at slow_cold
is about 15% above its earlier value.

Ripple window of half a period
------------------------------

A three-parameter sine fit (IEEE Std 1057) over half a period of the 1 MHz ripple would halve
the ripple bench's LO time. On a synthetic trace of 100 uV at 1 MHz with 5 mV at 1 GHz, sampled
like a transient, the fit over 0.5 us read 5.2% high where the one-bin DFT over 1 us read within
0.01%: over half a period the sine, the cosine and the constant are nearly collinear, so the fit
magnifies what the LO leaves in the window. The ripple window stays one whole period.

LO supply
---------

The LO supply regulates vlo from VDDD with a PMOS pass device (8000 um by 0.2 um, 4.4 mA at
80 mV of dropout at slow_cold), an NMOS-input error amplifier with PMOS mirror loads, Miller
compensation from vlo to the pass gate through a nulling resistor, 147 pF of cap_cmim on vlo
and a bleed of about 200 uA mirrored from the bias block. The amplifier compares the bandgap's
0.800 V with a tap of vlo (10 to 35 squares of rppd), which sets vlo at 1.029 V. Power-down
turns the pass device off and pulls vlo to ground. Its bench (``benches/losupply.sp``) breaks
the loop at the amplifier's sense input for Tian's method, then starts the supply, runs the
1 GHz and the 0.4 GHz LO in bursts that stop for 100 ns and restart, and last starts it at the
end of a 10 us supply ramp.

With the LO buffers and the switches at the sizes planned for vlo (96 um switches), the bench
read as follows (``signoff sim`` of the losupply bench on schematic blocks, in a tree where the
LO supply fed the slice, which is not this one; the ramp case was added after the typical run):

.. list-table::
   :header-rows: 1

   * - corner
     - margin
     - start
     - droop at 1 GHz start
     - overshoot ratio at the starts
     - back within 1% after a stop
     - start after a supply ramp
     - CPU
   * - typical
     - 57.7 deg
     - 218 ns
     - 62.2 mV
     - 0.0036
     - 25 ns
     - not run
     - 857 s
   * - slow_cold
     - 60.0 deg
     - 346 ns
     - 48.7 mV
     - 0.0072
     - 32 ns
     - 353 ns
     - 911 s
   * - fast_hot
     - 57.5 deg
     - 337 ns
     - 83.5 mV
     - 0.0019
     - 25 ns
     - 333 ns
     - 1055 s

In these runs the bench took the level that vlo settles to after an LO stop from a vector that
its linearize step had already left behind, so ngspice reported an error at the two stop
events, which voids the run for signoff, and their overshoot was read against the previous
event's level. The bench now carries
that level over as a control variable, and the table gives the starts and restarts alone.

With the switches and buffers of this tree (48 um) as the load, the corrected bench at typical
(``signoff sim sweeps/lo_supply.toml losupply --corner typical``) reads 57.7 degrees, a start of
218 ns, a droop of 38.9 mV at the 1 GHz start, 0.0042 at the starts, vlo back within 1% 21.5 ns
after a stop (a rise of 38 mV that does not ring) and 219 ns after a supply ramp, in 1097 s of
CPU on a loaded machine.

Every start is inside the 600 ns bias window and the loop is well damped, but the rejection of
VDDD's 1 MHz ripple under the running load is short of the 26 dB that the plan asks: the
ripple bench's nominal run at typical, with the LO supply in the slice (extracted 96 um core,
schematic LO supply and bandgap, the same tree), read 22.4 dB (vlo at
READY 1.037 V), and the first cut with the RC reference 20.3 dB at slow_cold. An ac run of the
LO supply and its bandgap (schematic, plain ngspice, this tree) with a 4.4 mA sink on vlo reads vref 35.0, 35.9 and 36.3 dB and vlo
21.3, 18.5 and 23.0 dB below VDDD at 1 MHz (typical, slow_cold, fast_hot), so the loop's own
rejection, not the reference, sets the figure.

Power-down is short as well. The pass device, 8000 um wide, leaks with the full VDDD across it:
an operating point of the LO supply and its bandgap with bias_en low at fast_hot draws 6.3 uA
from VDDD, with vlo at 2 mV and the pass gate at VDDD. The slice's power-down row reads 2.7 uA
without them against at most 5 uA, so the pass device's leakage must come down (a cut switch in
series, or a longer channel) before the LO supply joins the slice. The operating point stands in
for the transient that the power-down bench uses.

The same slice took 297 s of CPU in the slice bench at typical against 185 s in the CI run of
6dd0734, and 850 s in the ripple bench's nominal run against about 650 s. A slice with the
bandgap's 128 HBTs collapsed into two instances took 235 s, so the bandgap gives about a fifth
of the slice run. The rest comes with the LO supply's loop, which was not separated further,
and the runs shared a loaded machine. With every LO-running bench that much slower, CI would
take well over 90 minutes, so the LO supply is not yet in the slice. Its rejection and the
simulation cost of its loop are the next steps.
