# Bosun-Notch

Bosun-Notch is a two-element mixer-first receive slice for IHP SG13G2. Each element's 50 ohm port
drives a four-phase passive mixer, and the baseband currents of both elements meet at the
virtual grounds of one I and one Q transimpedance amplifier. Element 2 enters with its baseband
polarity swapped, so a broadside signal, which reaches both elements in phase, cancels at the
virtual grounds before any converter, while an end-fire signal, in antiphase, adds. The virtual
grounds are brought out as the beamformed (BF) nodes, and slices tile into arrays by joining
them. A sequencer brings the slice out of power-down, and a real-number SystemVerilog model,
fitted at each corner, stands for the slice in the chip's simulations. The datasheet,
`doc/datasheet.rst`, gives the pins, operating conditions, characteristics, curves, timing and
tiling rules.

```
 RF1 ──► MIXER 1 ──► I+ Q+ I- Q- ───────────────┐
           ▲ gates                              ▼
 LO1_* ──► LO BUFFER 1                   BF_IP BF_IN ──► TIA I ──► OUT_IP OUT_IN
                                         BF_QP BF_QN ──► TIA Q ──► OUT_QP OUT_QN
 RF2 ──► MIXER 2 ──► I- Q- I+ Q+ (swapped) ─────┘
           ▲ gates
 LO2_* ──► LO BUFFER 2              BIAS (constant gm, start-up, VCM) ──► TIAs
 PD, CLK, OTA_EN ──► SEQUENCER ──► bias_en, ota_on, hold, READY
```

## Results

The core (both LO buffers, both mixers, both OTAs and their feedback networks) is drawn by the
scripts in `layout/` and takes 942 by 511 um (0.482 mm2). The slice benches simulate it as
extracted by Magic, with capacitance only and with the fingers of each transistor merged back
into the schematic's devices, so every path from the LO pins to the outputs is extracted. The
bias block and the sequencer stay schematic, with estimated wire loads between the bias block
and the core. The stability rows open the TIA loops with Tian probes, which need the schematic
OTA and network. The core's own rows hold the loops of the extracted core (core_peaking) and the
LO duty at the eight switch gates of the drawn LO path (lo_gate_duty).

The figures come from the runs of `signoff run` on `signoff/bosun_notch.toml` and
`signoff/core.toml` that `.ci/run` made on a clean clone of commit 6dd0734, 81 minutes on 8 cores, ending SIGNOFF OPEN and SIGNOFF PASS. Each cell is the worst
run at that corner, mismatch samples included where the row draws them, and an empty cell is a
corner that the row does not use. The source column is the netlist label that signoff writes
for each row: it reads schematic for the rows of the slice configuration, whose bias and
sequencer are schematic, although every one of those runs that holds the core simulates the
extracted one with its LO buffers (the cells of each run's deck hold the merged extraction), and
extracted for the core's own rows. The table is written by `tools/results_table.py` from those runs'
`spec/values.csv`. A limit is the specification's; the rows steered_*, endfire_s11_1g,
model_steered_depth, core_peaking and lo_gate_duty are the project's. The source reads configured for the
sequencer's rows, which come from its Icarus bench and its OpenROAD flow. The datasheet gives
the same values with the source of each row spelled out.

| row | figure | limit | source | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| notch_depth | notch.depth_db | at least 20 dB | schematic | 51.46 | 48.27 | 51.35 |
| endfire_gain | notch.gain_db | at least 20 dB | schematic | 25.98 | 25.34 | 25.34 |
| endfire_s11 | notch.s11_db | at most -8 dB | schematic | -15.52 | -20.71 | -13.89 |
| supply_ripple | ripple.output_uv | at most 200 uV | schematic | 0.3262 | 0.2781 | 0.2655 |
| supply_ripple_mismatch | ripple.output_uv | at most 200 uV | schematic | 841 | 1251 | 1074 |
| wakeup_time | wakeup.time_us | at most 2 us | schematic | 1.561 | 1.561 | 1.561 |
| powerdown_current | powerdown.current_ua | at most 5 uA | schematic |  |  | 2.714 |
| active_power | power.total_mw | at most 24 mW | schematic | 11.16 |  |  |
| noise_figure (stretch) | noise.nf_dsb_db | at most 6 dB | schematic | 8.481 | 9.003 | 8.149 |
| model_gain_error | model.gain_error_db | at most 1 dB | schematic | 0.2405 | 0.3276 | 0.1911 |
| function_typical | slice.function_db | at least 20 dB | schematic | 25.98 |  |  |
| function_corners | slice.function_db | at least 20 dB | schematic | 25.98 | 25.33 | 25.35 |
| ota_stability_dm | stability.dm_margin_deg | at least 45 deg | schematic | 59.54 | 53.88 | 63.08 |
| ota_stability_cm | stability.cm_margin_deg | at least 45 deg | schematic | 55.25 | 57.67 | 55.67 |
| tia_startup | tiastart.settle_us | at most 0.8 us | schematic | 0.322 | 0.398 | 0.246 |
| bias_startup_time | startup.time_us | at most 1 us | schematic | 0.03359 | 0.04045 | 0.03159 |
| bias_startup_ramp | startup.ramp_ratio | 0.99 to 1.01 | schematic | 1 | 1 | 1 |
| sequencer_bench | sequencer.failures | at most 0 | configured | 0 |  |  |
| sequencer_setup | flow.setup_slack_ns | at least 0 ns | configured | 38.59 |  |  |
| sequencer_hold | flow.hold_slack_ns | at least 0 ns | configured | 0.1098 |  |  |
| sequencer_route | flow.route_violations | at most 0 | configured | 0 |  |  |
| steered_depth | steer.depth_db | at least 20 dB | schematic | 23.3 | 25.28 | 22.29 |
| steered_s11 | steer.s11_db | at most -8 dB | schematic | -13.22 | -19.42 | -11.4 |
| steered_depth_500 | steer500.depth_db | at least 20 dB | schematic | 24.96 |  |  |
| steered_s11_500 | steer500.s11_db | at most -8 dB | schematic | -13.83 |  |  |
| endfire_s11_1g | endfire1g.s11_db | at most -8 dB | schematic | -16.69 | -20.67 | -14.68 |
| model_steered_depth | model.steered_error_db | at most 2 dB | schematic | 0.193 | 0.2885 | 0.1978 |
| core_peaking | coreac.peaking_db | at most 2 dB | extracted | 0.8869 | 0.4519 | 1.604 |
| lo_gate_duty | loduty.duty_error_pct | at most 2 % | extracted | 0.05 | 0.1812 | 0.225 |

Neither ripple row is signed off on CI's own figures. Every LO bench runs tolerances that a convergence run on its worst
case showed to hold when the time step tightens, except the ripple bench: its figure needs
ngspice's own tolerances, and its eighteen runs (five samples and the nominal run at each
corner) then cost more CPU time than CI's two hours on 8 cores can hold beside the other
benches. The ripple bench in CI keeps the earlier tolerances, whose figures read up to ten times
too high and do not count. Outside CI, with ngspice's own tolerances and the extracted core with
the drawn LO path, the ripple bench read 43.3 to 154.2 uV on the five typical samples, 55.3 to
203.1 uV on the slow_cold ones and 50.2 to 95.8 uV on the fast_hot ones. Slow_cold sample 1 is over
the limit of 200 uV, so supply_ripple_mismatch is missed, and six samples are over the design's
target of 100 uV. The nominal runs read 0.33, 0.34 and 0.28 uV at typical, slow_cold and fast_hot, so supply_ripple holds with those tolerances too. The design notes give the convergence runs, the converged ripple
figures and their run times, and `doc/runtime.rst` the CPU table. The noise
figure is an estimate from .noise of a baseband equivalent, since ngspice has no periodic noise
analysis.
The model rows compare the real-number model, fitted by the model bench to block runs of the
extracted core at each corner, with that bench's own transistor runs. The sequencer's rows
come from its self-checking Icarus bench, which runs around the model's bias and common-mode
settling, and from the kit's OpenROAD flow. Every open item is listed in `signoff/pending`. The crossings of the corners are in
`doc/crossed_corners.rst`, and the layout is pictured in `doc/core_layout.png` (the core) and
`doc/lo_buffer_layout.png` (one LO buffer).

## Sign-off

The project needs the `signoff` command, which is installed on the machine and not part of this
repository. It runs the benches of `signoff/bosun_notch.toml` at the typical, slow_cold and
fast_hot corners, with fixed-seed mismatch samples where a row asks for them, and holds every
figure to the locked limits in `signoff/bosun_notch.limits.toml`. `signoff/core.toml` signs off
the drawn core and its three blocks: DRC, LVS, extraction and the core's own row. The last line
of each run is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending`, which CI prints after every run.

## Use

On a fresh machine with the EDA tools and the kit under `$PDK_ROOT` (default `/opt/pdk`):

```
make setup slice    # the slice bench at typical, printing its figures
make setup test     # measurement tests, then signoff run on every configuration
make crossed        # each block's shortest bench at the crossed corners (outside CI)
make flow           # the sequencer through the kit's OpenROAD flow into build/flow
make datasheet-curves   # the datasheet's curves at typical (outside CI)
make lo-supply      # the LO supply and its bandgap on their own at every corner (outside CI)
make ripple-convergence # the ripple bench's options against ngspice's own tolerances (outside CI)
```

`make flow` runs the stock ORFS flow for ihp-sg13g2 (`$FLOW_HOME`) on the sequencer with the
settings in `flow/`, slow and fast corners and two threads, and `make -s flow-bench` prints the
routed block's worst setup and hold slack with a 5% derate and the router's violation count,
which sign-off judges as the `flow` bench. A clean run takes about a minute.

`make lo-supply` runs the LO supply (`xschem/lo_supply.sch`) and its bandgap reference
(`xschem/bandgap.sch`) with both LO buffers and the switch gates as their load, at the three
corners. The LO supply does not yet feed the slice's LO buffers; `signoff/pending` says why.
`make ripple-convergence` runs the ripple bench at every corner and reruns each corner's worst
sample with ngspice's own tolerances at 0.4, 0.5 and 1 GHz (`tools/ripple_convergence.py`).

The model (`model/`, with `rtl/sequencer.sv`) runs in Verilator. The model bench
(`benches/model.py`) builds it with `tb/model_tb.sv` in each corner's run folder and writes the
fitted parameters there as `model_params.txt`, the file that the testbench reads with
`+params=FILE`.

`make layout` draws the core and its blocks into `build/layout/`, and `make extracted` extracts the
core with Magic through `signoff extract` and merges the fingers of each transistor into the
schematic's devices (`tools/merge_fingers.py`), the netlist that the slice benches simulate.

`make setup` installs the Debian and Python packages that the build and the measurements use.
CI runs `.ci/run`, which calls the same two targets.

## Ports

| pin | dir | function |
|---|---|---|
| RF1, RF2 | in | element ports, 50 ohm, AC-coupled off the macro |
| LO1_0 ... LO1_270, LO2_0 ... LO2_270 | in | four 25% clocks per element, VDDD levels |
| OUT_IP, OUT_IN, OUT_QP, OUT_QN | out | I and Q outputs, common mode 0.3 V, 0.5 pF load per pin |
| BF_IP, BF_IN, BF_QP, BF_QN | inout | beamformed nodes, joined between tiled slices |
| PD | in | power-down, active high, asynchronous; high while the supplies ramp |
| OTA_EN | in | high: this slice's TIAs serve its BF nodes; exactly one slice of a joined group is high |
| CLK | in | 20 MHz sequencer clock, gated with PD at the pin |
| READY | out | high once bias and output common mode have settled; a slice with OTA_EN low raises it once its bias has settled, while its OTAs stay off |
| VDDA, VDDD, VSS | supply | 1.14 to 1.26 V; VDDA feeds the TIAs and bias, VDDD the LO buffers and sequencer |

## Contents

| folder | contents |
|---|---|
| `xschem/` | leaf cells with their symbols: mixer, lo_buffer, ota, tia_network, bias |
| `layout/` | KLayout scripts of the drawn blocks (lo_buffer, mixer, ota, tia_network) and of the core that places and wires them |
| `spice/` | core, slice, the core's schematic for comparison with its layout, the sequencer's co-simulation view and the estimated wire loads outside the core |
| `rtl/`, `tb/`, `synth/` | sequencer RTL, its self-checking Icarus bench, the model's testbench, and the sequencer's synthesis onto the kit's cells |
| `model/` | real-number SystemVerilog model: complex arithmetic and block equations, one slice's control and settling, joined slices |
| `flow/` | the sequencer's settings for the kit's OpenROAD flow and the script that reads its slack and violations |
| `benches/` | one ngspice deck per bench, the shared fixture, the tone measurement, and the model bench with its block decks |
| `signoff/` | sign-off configurations of the slice and of the drawn core, locked limits and the pending list |
| `sweeps/` | configurations of runs too long for CI: the joined-slice hand-off, the crossed corners and the datasheet's LO sweep |
| `tools/` | merging of the extracted core's fingers, the results and run-time tables, the layout picture and the datasheet's plots |
| `tests/` | measurement and tool tests (pytest), their cases, and planted faults |
| `doc/` | datasheet with its curves, design review, design notes, crossed corners, bench run times and the layout pictures of the core and the LO buffer |
