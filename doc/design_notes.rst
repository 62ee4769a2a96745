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
symmetric. Over five fixed-seed mismatch samples the first cut read 16 to 451 uV at 500 MHz,
and with the LO at 1 GHz, where ripple is worst, 91 to 686 uV (``signoff sim
signoff/bosun_notch.toml ripple --corner typical``, schematic core with the new BF capacitance).
Ripple on VDDA alone gave 13 uV and ripple on VDDD alone nearly all of it, so the path runs
through the LO.

The paths were separated on sample 2 at 1 GHz (333 uV on I and 682 uV on Q, output offsets of
0.9 and 2.7 mV) by copies of its run in which chosen devices draw no mismatch:

.. list-table::
   :header-rows: 1

   * - devices without mismatch
     - ripple, I / Q
     - output offset, I / Q
   * - none (the sample as drawn)
     - 333 / 682 uV
     - 0.88 / -2.70 mV
   * - switches and LO buffers
     - 1.1 / 0.9 uV
     - -0.04 / 0.02 mV
   * - both OTAs
     - 62 / 105 uV
     - -0.33 / 0.43 mV
   * - the CMFB amplifiers and sense resistors of both OTAs
     - 62 / 106 uV
     - -0.33 / 0.46 mV
   * - none, LO at 400 MHz
     - 35 / 64 uV
     - -0.21 / 0.23 mV

Neither the OTAs' mismatch nor the LO path's alone gives much, and the CMFB accounts for all of
the OTAs' share, so the cause is a product. The CMFB offsets leave the I and the Q pair at
common modes a few millivolts apart. Where two adjacent LO phases overlap, the switches of an I
and a Q node conduct at once and a common-mode current flows between the pairs. Mismatch of the
switches and of the LO chains splits that current unequally between the two sides of a pair, and
VDDD moves the edges and with them the overlap. The overlap is a fixed time, so its share of the
period, and the ripple, grow steeply with the LO frequency. At 1 GHz and typical the gate pulses
were above 0.75 V (where a switch at 0.3 V conducts) for 247 of every 250 ps, so adjacent phases
were less than 3 ps apart.

The second attempt was at the LO buffers. With the NMOS of each chain's third stage at 3 um
instead of 5 um, each rising edge at the gate comes about 20 ps late and each falling edge does
not, which leaves a gap between adjacent phases at 0.75 V of 21 ps at fast_hot, 26 ps at typical
and 43 ps at slow_cold (LO buffer and mixer alone at 1 GHz). Sample 2 on the schematic then read
21 uV (I) and 26 uV (Q), with output offsets under 0.06 mV. On the extracted core, whose samples
draw differently, the five samples still read 48 to 439 uV with three over the limit (ripple bench
at typical), and in sample 4 the CMFB devices drawn without mismatch again took the 439 uV down
to 86 uV. The gap also left the port open for a sixth of each period at 1 GHz and slow_cold,
where the endfire1g bench read S11 of -7.0 dB (130 + j2 ohm) against the project row of -8 dB.
The LO buffers were put back to 5 um, and the row stays open.

The first attempt, recorded before the paths were known, drew each switch as four instances of
8 um; it changed the worst sample from 439 to 444 uV on I, no gain.

The third attempt gave the CMFB amplifier (MC1 to MC4, with MC5 and MC7 as exact copies of MC3's
fingers) four times its area, which halves its offset. On the schematic with the first LO
buffers, samples 1, 2 and 5, which had read 670, 682 and 686 uV, then read 97, 106 and 101 uV
(the larger of I and Q; copies of the runs with the new OTA netlist). The common-mode loop keeps
at least 50 degrees of margin over the corners and their crossings. On the extracted core,
whose samples draw differently from the schematic's, the ripple bench at typical still read 67
to 546 uV, with output offsets up to 6 mV, so the row stays open with three recorded attempts.
The separating runs on that core's worst sample are in the next entry.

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
highest. The steer bench on the schematic reads, for 45 and 90 degrees of lag:

.. list-table::
   :header-rows: 1

   * - LO, corner
     - depth, 45 / 90 degrees
     - S11 of the peak state
   * - 400 MHz, typical
     - 29.6 / 23.7 dB
     - -26.9 / -26.0 dB
   * - 400 MHz, slow_cold
     - 32.2 / 26.8 dB
     - -20.4 / -19.8 dB
   * - 400 MHz, fast_hot
     - 31.3 / 25.3 dB
     - -27.5 / -23.3 dB
   * - 500 MHz, typical
     - 31.4 / 25.5 dB
     - -26.8 / -26.2 dB

The same case with the first cut's network, 90 degrees at 500 MHz and typical, read 10.8 dB
(design review R10). Each figure is from ``signoff sim signoff/bosun_notch.toml steer`` (or
steer500) at the corner named, with the schematic core.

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
at 1 GHz. The project row endfire_s11_1g holds it at every corner, with 0.7 dB of margin. Wider
switches would move it, at the cost of the LO buffers' load and the match at fast_hot, and
would need the mixer and the core drawn again; that is left for the next change of the mixer.

Noise by contribution
---------------------

The noise bench breaks the output noise at 10 MHz into its sources. At typical on the schematic
the OTAs give 72.3% of the output noise power, the source resistances 12.9%, the switch
resistances 10.3% and the feedback resistors 4.5%, for an estimated 8.89 dB. With the first
cut's network the shares were 71.2, 13.4, 10.7 and 4.7% (8.72 dB). The stretch row of 6 dB would
need the OTA's input-referred noise roughly halved, which the input pair's current sets.
