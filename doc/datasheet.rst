Bosun-Notch receive slice
=========================

Bosun-Notch is a two-element mixer-first receive slice, a hard macro for IHP SG13G2. It
cancels a broadside blocker at the baseband virtual grounds, before any converter, and keeps
its gain toward end-fire. Each element's 50 ohm port drives a four-phase passive mixer of
sg13_lv NMOS switches. The baseband currents of both elements meet at the virtual grounds of
one I and one Q transimpedance amplifier (TIA), and element 2 enters with its baseband polarity
swapped. With the elements half a wavelength apart, a broadside signal reaches both in phase and
cancels there, while an end-fire signal, in antiphase, adds. Delaying element 2's LO steers the
null. The virtual grounds are the beamformed (BF) pins, and slices tile into arrays by joining
them. A sequencer brings the slice out of power-down, and a real-number SystemVerilog model,
fitted at each corner, stands for the slice in the chip's simulations.

Block diagram
-------------

::

    RF1 --> MIXER 1 --> I+ Q+ I- Q- ----------------+
              ^ gates                               v
    LO1_* --> LO BUFFER 1                     BF_IP BF_IN --> TIA I --> OUT_IP OUT_IN
                                              BF_QP BF_QN --> TIA Q --> OUT_QP OUT_QN
    RF2 --> MIXER 2 --> I- Q- I+ Q+ (swapped) ------+
              ^ gates
    LO2_* --> LO BUFFER 2               BIAS (constant gm, start-up, VCM) --> TIAs
    PD, CLK, OTA_EN --> SEQUENCER --> bias_en, ota_on, hold, READY

Each TIA is a fully differential two-stage Miller OTA with a PMOS input pair and
resistive-sensing common-mode feedback, with rppd feedback resistors (RF) and cap_cmim
feedback capacitors (CF). Each BF node carries a cap_cmim capacitor to ground, which sets the
pair's common-mode impedance at the RF frequency and so keeps the notch when the elements' LOs
differ. The LO buffers are inverter chains, one for each of the four 25% phases of each element.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - RF1, RF2
     - in
     - element ports, 50 ohm, AC-coupled off the macro; the pin sits at the baseband common mode
   * - LO1_0, LO1_90, LO1_180, LO1_270, LO2_0 ... LO2_270
     - in
     - four 25% clocks per element at VDDD levels; element 2's set may be delayed to steer
   * - OUT_IP, OUT_IN, OUT_QP, OUT_QN
     - out
     - I and Q differential outputs, common mode 0.3 V, for a 0.5 pF load per pin
   * - BF_IP, BF_IN, BF_QP, BF_QN
     - inout
     - beamformed nodes (the TIAs' virtual grounds), joined between tiled slices
   * - PD
     - in
     - power-down, active high, asynchronous; held high while the supplies ramp
   * - OTA_EN
     - in
     - high: this slice's TIAs serve its BF nodes; exactly one slice of a joined group is high
   * - CLK
     - in
     - 20 MHz sequencer clock, gated with PD at the pin
   * - READY
     - out
     - high once the bias and the output common mode have settled
   * - VDDA, VDDD, VSS
     - supply
     - VDDA feeds the TIAs and the bias, VDDD the LO buffers and the sequencer

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - VDDA, VDDD
     - 1.14 to 1.26 V
   * - junction temperature
     - -20 to 85 C
   * - LO frequency
     - 0.4 to 1.0 GHz, four 25% phases per element, edges of about 50 ps
   * - baseband offset
     - 10 MHz in every characterised figure
   * - CLK
     - 20 MHz
   * - source impedance
     - 50 ohm per port, AC-coupled
   * - output load
     - 0.5 pF per output pin
   * - BF routing
     - 1 pF per BF node for each slice of a joined group
   * - joined group
     - two slices at most

Nothing is trimmed. The corners of characterisation are typical (tt, 1.20 V, 27 C), slow_cold
(ss, 1.14 V, -20 C, resistors, capacitors and bipolars at their worst case) and fast_hot (ff,
1.26 V, 85 C, best case). Mismatch is drawn with fixed seeds where a row asks for it.

Electrical characteristics
--------------------------

The table gives every row of the specification and the project's own rows at each corner. A
cell is the worst run at that corner, mismatch samples included where the row draws them, and
an empty cell is a corner that the row does not use. The notch, end-fire, ripple, wake-up,
power, start-up and steering rows come from transient and AC runs in ngspice of the slice with
the core (both LO buffers, both mixers, both OTAs and their feedback networks) as extracted
from its layout, with capacitance only, and the bias block and the sequencer as schematic; the
sequencer runs as RTL through co-simulation, except in the wake-up and power-down benches,
which use its gate netlist. The stability rows open the TIA loops of the schematic OTA and
network with Tian probes, and core_peaking holds the loops of the extracted core. The noise
figure is an estimate from .noise of a baseband equivalent, because ngspice has no periodic
noise analysis. The model rows compare the real-number model, fitted to block runs of the
extracted core at the same corner, with transistor runs of the slice. All values come from
the runs of ``signoff run`` on ``signoff/bosun_notch.toml`` and ``signoff/core.toml`` that
``.ci/run`` made on a clean clone of commit 6dd0734, and the table is written from their
``spec/values.csv`` by ``tools/results_table.py --rst``.

.. include:: characteristics_table.rst

The supply ripple rows are not signed off. The ripple bench's figures in the table were read
with tolerances under which the LO buffers' edges have no step control, and they read up to ten
times too high. With ngspice's own tolerances, in runs of the extracted core with the drawn LO
path outside CI recorded in the design notes, the five typical samples read 43.3 to 154.2 uV,
the five slow_cold samples 55.3 to 203.1 uV and the fast_hot samples 50.2 to 95.8 uV, against at
most 200 uV: slow_cold sample 1 misses the row. Those runs cost more CPU time than CI holds.
The noise figure is a stretch row and is not met.

The supply ripple also reaches the outputs as common mode, because VCM is a quarter of VDDA.
For 20 mV peak at 1 MHz on both supplies, the output common mode carries 3.81, 3.30 and
4.19 mV peak at typical, slow_cold and fast_hot (the larger of I and Q, nominal slice with the
extracted core, from
the ripple bench's waveforms in the clean-clone CI run of b410df7, with the bench's CI
tolerances), which the ADC's common-mode rejection must absorb. Over the row's mismatch samples
it reads at most 3.83, 3.36 and 4.23 mV.

Typical curves
--------------

End-fire gain and S11 hold across the LO range (the endfire_lo runs in
``build/signoff/datasheet_endfire``, typical, extracted core, one run for each LO from 400 MHz
to 1 GHz in steps of 100 MHz, RF at LO + 10 MHz and -40 dBm per port). The gain
stays between 25.6 and 25.8 dB and the S11 between -17.8 and -19.7 dB. The lower panel's depth
comes from runs without mismatch and only shows how well two identical elements cancel; the
depth to quote is the notch_depth row over mismatch.

.. image:: endfire_lo_range.png

The model's conversion gain against the angle of incidence, for one slice (two elements) and
for two joined slices (four elements of alternating sign), at typical with a 500 MHz LO (the
model bench's run in ``build/signoff/datasheet_model``, model fitted to the extracted core). One
slice nulls broadside; two joined slices null broadside and plus and minus 30 degrees.

.. image:: model_angle.png

The notch steered by element 2's LO, 90 degrees late, moves to -30 degrees. The curve is the
model at typical and 400 MHz; the points are the transistors' peak and null in the model
bench's own transistor run at the same corner and LO (extracted core with the drawn LO path),
whose depth is 24.6 dB against the model's 24.4 dB. Both come from the model bench's run in
``build/signoff/datasheet_model``, made with the converged tolerances after the LO path was
drawn and the model was solved over the LO harmonics.

.. image:: steered_notch.png

Wake-up from PD release at typical (the wakeup bench's run in
``build/signoff/datasheet_wakeup``, extracted core, LO static). The bias current settles within
0.1 us, the output common mode is within 1% of its final 0.298 V from 0.88 us, and READY rises
at 1.56 us.

.. image:: wakeup.png

The end-fire curves across the LO range and the wake-up curve were made with the LO benches'
earlier tolerances (chgtol 1e-12), before the convergence runs of the design notes and before
the LO path was drawn, and have not been made again. At typical and 500 MHz those tolerances
read the end-fire gain 0.4 dB lower and S11 2.4 dB lower than the converged ones in the
characteristics table.

The curves are made by ``make datasheet-curves``, which runs the end-fire sweep
(``sweeps/datasheet.toml``), the wakeup bench and the model bench at typical into
``build/signoff/datasheet_*`` and plots them with ``tools/datasheet_plots.py``; the numbers
behind each plot are in the CSV file of the same name.

Power-down and wake-up
----------------------

With PD high the clock is gated at the pin and the bias and the OTAs are off; the power-down
current is at most 5 uA with the LO inputs held low (2.7 uA at fast_hot with CLK running, in
the powerdown bench of the CI run named above, extracted core). The sequencer counts edges of CLK after PD falls.

.. list-table::
   :header-rows: 1

   * - CLK edge after PD release
     - event
   * - 2
     - bias_en: bias and VCM on
   * - 3
     - OTAs on with OTA_EN high, under the hold that ties outputs and BF nodes to VCM
   * - 16
     - hold released, the common-mode feedback takes the outputs
   * - 32
     - READY

READY therefore rises 31 to 32 clock periods after PD release, 1.55 to 1.60 us at 20 MHz,
whatever the corner; the wakeup row holds the time at which the bias current and output common
mode are within 1% of final and READY is high, at most 2 us. A slice with OTA_EN low raises
READY once its bias has settled and keeps its OTAs off and its hold open.

Tiling and the OTA_EN hand-off
------------------------------

Slices tile by joining their BF pins, so that every mixer of the group feeds one set of
virtual grounds. Exactly one slice of a joined group has OTA_EN high, and its TIAs serve the
group; the others leave their OTAs off and their holds open. The largest joined group is two
slices: the stability rows hold the serving TIA with the idle slice's BF capacitance, mixers,
feedback network and off OTA on its nodes. Two enabled TIAs on one group would fight over their
offset difference, so the model stops with an error when two slices of a joined group have
OTA_EN high.

The hand-off is break-before-make: OTA_EN falls on the serving slice, and rises on the other at
least three clock periods later. Each OTA_EN change is synchronised in two clocks, closes the
slice's hold and repeats the common-mode wait, so the new slice raises READY 31 to 32 clock
periods after its OTA_EN rises, as after a PD release. In the handoff run (``make handoff``, typical, extracted core,
outside CI), the serving slice's output moves by -0.00014 dB while the other wakes, and the new
slice's output common mode at READY is within 0.04 mV of final.

Model
-----

The model is in ``model/`` with the sequencer's RTL (``rtl/sequencer.sv``) and runs in
Verilator with no analog simulator; ``tb/model_tb.sv`` is its testbench. Each mixer is a
switched conductance: each of its four switches joins the port's source, through Rs + Rsw, to
its BF node for a quarter of the LO period, with element 2's baseband polarity swapped. The
four BF node voltages are solved at every tone RF + m LO for m from -6 to 6. At each tone's own
frequency, each BF pair presents its differential admittance, which follows from the OTA's
fitted gain and two poles with RF, CF and the BF node's admittance, and its common-mode
admittance. Both paths couple the elements when their LOs differ: the pairs' common mode at the
RF frequency and the pairs' difference at RF + LO and 3 LO - RF, where the BF capacitance is a
few ohms. The output is the TIA's at the baseband tone. Element k's phase is k pi sin(theta)
plus its LO delay. ``bosun_notch_array`` joins one or two slices at their BF
nodes; each slice runs the sequencer's RTL and a first-order settling of its bias and output
common mode.

The model bench (``benches/model.py``) fits the parameters at each corner from block runs of
the slice with the extracted core: the switch resistance with one switch held on, the LO duty
at the gates at 400 MHz and 1 GHz, the OTA gain and poles and the feedback and BF values from
currents injected into the BF pair and the outputs, and the pair's common mode from a current
injected into both BF nodes. It writes them to ``model_params.txt`` in its run folder, in the
format that ``tb/model_tb.sv`` reads (``+params=FILE``). In the CI run named above, from the
extracted core at typical, they are 26.8 ohm, a duty of 0.250 at 400 MHz and 0.251 at 1 GHz, an
OTA gain of 93.8 with poles at 4.05 MHz and 649 MHz, RF of 998 ohm, CF of 4.91 pF, 33.9 pF on
each BF node and 66.2 pF of common-mode capacitance for each pair. The same run's model bench
gives the model's figures against its transistor runs of the slice (extracted core, steered
depth at 400 MHz with element 2's LO late by 90 and by 135 degrees):

.. list-table::
   :header-rows: 1

   * - corner
     - end-fire gain, model
     - end-fire gain, transistors
     - steered depth at 90 degrees, model
     - steered depth at 90 degrees, transistors
     - steered depth at 135 degrees, model
     - steered depth at 135 degrees, transistors
   * - typical
     - 26.22 dB
     - 25.98 dB
     - 24.37 dB
     - 24.56 dB
     - 24.38 dB
     - 24.31 dB
   * - slow_cold
     - 25.67 dB
     - 25.34 dB
     - 26.16 dB
     - 26.45 dB
     - 26.23 dB
     - 26.14 dB
   * - fast_hot
     - 25.54 dB
     - 25.34 dB
     - 23.21 dB
     - 23.41 dB
     - 23.19 dB
     - 23.11 dB

The model's end-fire S11 is worse than the transistors' (-14.0 against -15.5 dB at typical,
the same run). The S11 that the specification holds is the transistors'.

Layout
------

The core is 942 by 511 um (0.482 mm2). The two mixers are mirrored about the centre line and
the two TIAs sit side by side, with baseband paths of equal length from both mixers to both
TIAs. Each LO buffer sits over its mixer and is mirrored with it. Its four chains are alike and
stand on the switches' pitch, so each chain's output drops straight onto its switch's gate, and
the eight gate wires are equal. Each buffer has a p+ guard ring to VSS around it and around its
NMOS devices, with n-well taps to VDDD in every well. The LO and RF pins and VDDD are on the top
edge of the core. The OTA input pairs are common-centroid in two rows with dummies and guard
rings, and each feedback resistor is one rppd segment with a dummy at each end. The bias block
and the sequencer stay schematic. The pictures are made by ``make layout-picture``.

.. image:: core_layout.png

.. image:: lo_buffer_layout.png
