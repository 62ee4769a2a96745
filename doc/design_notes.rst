Design notes
============

Each entry is a failure met while the slice was designed and simulated, with its cause and the
fix that was taken. The figures named here come from schematic runs in ngspice at the corner
given, either block runs made while the cells were designed or the benches named beside them;
none is from a model or an extracted layout.

Mixer switch resistance
-----------------------

The plan sized the switches for about 30 ohm. With W = 32 um and L = 0.13 um the switch reads
40 ohm at typical, 61 ohm at slow_cold and 33 ohm at fast_hot (DC runs at Vgs = VDDD - 0.3 V).
A wider switch would bring typical to 30 ohm but fast_hot to about 24 ohm, where the real part of
the end-fire input is lowest. The 32 um switch was kept, because the notch bench reads the
end-fire S11 at -25 dB at typical with this switch.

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

The nominal ripple bench reads below 1 nV at every corner, because a nominal slice is exactly
symmetric. Over five fixed-seed mismatch samples at typical it reads 16 to 451 uV, and four of
the five samples exceed the 200 uV limit. The row is open in the pending list.

Runs of the worst sample with ripple on one supply at a time give 13 uV from VDDA alone and 439
uV (I) from VDDD alone, and 1.7 uV with the LO static, so the path runs through the LO. With the
LO running the switches connect the four BF nodes of each element through the RF node, which
presents about 160 ohm across the TIA inputs at DC, so the OTA offset appears at the output
multiplied by about 13 (3 to 4.5 mV in this sample against 0.25 to 0.7 mV with the LO static),
and the 20 mV ripple on VDDD moves the switch resistance, and with it this gain, by about 5%.
That path accounts for at most about 0.2 mV of the 0.44 mV, so at least half comes another way,
most likely a current injected at the BF nodes in proportion to the gate swing (channel charge
and feedthrough of the switches) or edge timing of the VDDD-powered LO chains that differs from
phase to phase. Three runs would separate the paths: the same seed with the OTAs nominal, the LO
at 400 MHz against 1 GHz (an injected current scales with the LO frequency), and the ratio of I
to Q ripple against the ratio of their offsets. The plan's budget took 1% of switch resistance
and neither path.

First attempt: each switch drawn as four instances of 8 um, so that the kit's per-instance
length error averages. The VDDD-only run of the same seed read 444 uV (I) and 186 uV (Q), no
clear gain; the draw of every later device moves with the added instances, so one seed does not
separate the change from the sample, and the change does not address the offset path. The
separating runs above come before a second attempt.

Operating point of the startup bench
------------------------------------

The sign-off notes that the startup bench's operating point converged only through ngspice's
transient fallback. The enable step starts from that point, with the bias block off; the cause
has not been looked into yet, and the bench's figures are taken after the enable rises.
