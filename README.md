# Bosun-Notch

Bosun-Notch is a two-element mixer-first receive slice for IHP SG13G2. Each element's 50 ohm port
drives a four-phase passive mixer, and the baseband currents of both elements meet at the
virtual grounds of one I and one Q transimpedance amplifier. Element 2 enters with its baseband
polarity swapped, so a broadside signal, which reaches both elements in phase, cancels at the
virtual grounds before any converter, while an end-fire signal, in antiphase, adds. The virtual
grounds are brought out as the beamformed (BF) nodes, and slices tile into arrays by joining
them. A sequencer brings the slice out of power-down.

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

Every figure below is from the schematic, with estimated wire loads, in ngspice with the kit's
models. Nothing is drawn or extracted yet. The figures come from the run
`signoff run signoff/bosun_notch.toml` of RESULTS_RUN; rows with mismatch samples give the worst
sample. A limit is the specification's.

RESULTS_TABLE

## Sign-off

The project needs the `signoff` command, which is installed on the machine and not part of this
repository. It runs the benches of `signoff/bosun_notch.toml` at the typical, slow_cold and
fast_hot corners, with fixed-seed mismatch samples where a row asks for them, and holds every
figure to the locked limits in `signoff/bosun_notch.limits.toml`. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending`, which CI prints after every run.

## Use

On a fresh machine with the EDA tools and the kit under `$PDK_ROOT` (default `/opt/pdk`):

```
make setup slice    # the slice bench at typical, printing its figures
make setup test     # measurement tests, then signoff run on every configuration
```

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
| READY | out | high once bias and output common mode have settled |
| VDDA, VDDD, VSS | supply | 1.14 to 1.26 V; VDDA feeds the TIAs and bias, VDDD the LO buffers and sequencer |

## Contents

| folder | contents |
|---|---|
| `xschem/` | leaf cells with their symbols: mixer, lo_buffer, ota, tia_network, bias |
| `spice/` | core, slice, the sequencer's co-simulation view and the estimated wire loads |
| `rtl/`, `tb/`, `synth/` | sequencer RTL, its self-checking Icarus bench, and its synthesis onto the kit's cells |
| `benches/` | one ngspice deck per bench, the shared fixture, and the tone measurement |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | measurement and sequencer tests (pytest), planted faults |
| `doc/` | design review, design notes and bench run times |
