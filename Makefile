PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := mixer lo_buffer ota tia_network bias bandgap lo_supply
HOME_XSCHEM := $(HOME)/.xschem

.PHONY: all cells setup test slice handoff crossed layout layout-picture extracted clean

all: cells layout extracted

# packages that the build and the measurements use; the EDA tools and the kit come with the machine
setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch >/dev/null
	python3 -m pip install -q --disable-pip-version-check numpy pytest matplotlib
	@for tool in ngspice xschem iverilog vvp yosys verilator c++ openroad klayout signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "missing kit: $(PDK_ROOT)/ihp-sg13g2"; exit 1; }
	@test -f $(FLOW_HOME)/Makefile || { echo "missing flow: $(FLOW_HOME)"; exit 1; }

# main job: the slice at the typical corner, printing its figures
slice: all
	signoff sim signoff/bosun_notch.toml slice --corner typical

# two joined slices, the idle one waking and then a hand-off; too long for CI, so run at typical
# and recorded in the design review
handoff: all
	signoff sim sweeps/handoff.toml handoff --corner typical

# each block's shortest bench at the crossings of the specification's ranges, and the end-fire
# figures at both ends of the LO range; outside CI, recorded in the design notes
CROSSINGS := fast_hot_low,slow_hot_low,fast_cold_high,sf_cold,sf_hot,fs_cold,fs_hot,slow_fast_passives,fast_slow_passives
crossed: all
	signoff sim sweeps/crossed.toml stability startup power notch --corner $(CROSSINGS) --samples 0 \
	  --out build/signoff/crossed_blocks
	signoff sim sweeps/crossed.toml endfire400 endfire1g --corner typical,slow_cold,fast_hot --samples 0 \
	  --out build/signoff/crossed_lo_range
	signoff sim sweeps/crossed.toml steer --corner typical --out build/signoff/crossed_steer_samples

# the LO supply and its bandgap on their own, with both LO buffers and the switch gates as the
# load, at every corner; outside CI until the LO supply feeds the slice
.PHONY: lo-supply
lo-supply: cells
	signoff sim sweeps/lo_supply.toml losupply --corner typical,slow_cold,fast_hot --out build/signoff/lo_supply

# the ripple bench's options against ngspice's own tolerances on each corner's worst sample, and
# that sample at both ends of the LO range; outside CI (each converged run takes about 40 CPU
# minutes), recorded in the design notes and rerun whenever the LO path or its supply changes
.PHONY: ripple-convergence
ripple-convergence: all
	signoff sim signoff/bosun_notch.toml ripple --corner typical,slow_cold,fast_hot --out build/signoff/ripple_bench
	python3 tools/ripple_convergence.py build/signoff/ripple_bench/spec/ripple build/signoff/ripple_tight/spec/ripple \
	  --lo 400e6,500e6,1e9 --jobs 8

# the datasheet's curves at typical, outside CI: the end-fire figures across the LO range, the
# wake-up waveform and the model's angle sweeps, plotted into doc/ with the numbers behind each plot
.PHONY: datasheet-curves
DATASHEET_LO := 400e6,500e6,600e6,700e6,800e6,900e6,1e9
datasheet-curves: all
	signoff sim sweeps/datasheet.toml endfire_lo --corner typical --at lo_freq=$(DATASHEET_LO) -j 3 \
	  --out build/signoff/datasheet_endfire
	signoff sim signoff/bosun_notch.toml wakeup --corner typical --out build/signoff/datasheet_wakeup
	signoff sim signoff/bosun_notch.toml model --corner typical --out build/signoff/datasheet_model
	python3 tools/datasheet_plots.py endfire build/signoff/datasheet_endfire doc/endfire_lo_range.png
	python3 tools/datasheet_plots.py wakeup build/signoff/datasheet_wakeup doc/wakeup.png
	python3 tools/datasheet_plots.py angle build/signoff/datasheet_model doc/model_angle.png
	python3 tools/datasheet_plots.py steered build/signoff/datasheet_model doc/steered_notch.png

# measurement tests, then every configuration whole
test: all
	python3 -m pytest -q tests
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

cells: $(CELLS:%=build/xschem/%.spice)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME_XSCHEM)
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEM_RC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build

# layout of the core and its blocks, drawn by KLayout scripts with the kit's PCells
LAYOUT_BLOCKS := lo_buffer mixer ota tia_network
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: build/layout/core.gds $(LAYOUT_BLOCKS:%=build/layout/%.gds)

# the kit's PCell library writes its preprocessed modules to the temporary folder under fixed
# names, so parallel KLayout runs each get a folder of their own
build/layout/%.gds: layout/%.py
	@mkdir -p $(@D) build/tmp/klayout-$*
	TMPDIR=$(CURDIR)/build/tmp/klayout-$* $(KLAYOUT) -rd output=$@ -r $<

# the core draws its blocks itself, from their scripts
build/layout/core.gds: $(LAYOUT_BLOCKS:%=layout/%.py)

# the layout pictures of the datasheet, committed with this rule as their generator
layout-picture: build/layout/core.gds build/layout/lo_buffer.gds tools/layout_png.py
	$(KLAYOUT) -rd gds=build/layout/core.gds -rd png=doc/core_layout.png -r tools/layout_png.py
	$(KLAYOUT) -rd gds=build/layout/lo_buffer.gds -rd png=doc/lo_buffer_layout.png -r tools/layout_png.py

# Magic's extraction of the core with its fingers merged into the schematic's transistors, which
# the slice benches simulate; finger by finger it runs four to five times slower
extracted: build/extracted/core_merged.spice

build/extracted/core_merged.spice: build/layout/core.gds tools/merge_fingers.py spice/core_cells.spice \
  spice/core.spice $(LAYOUT_BLOCKS:%=build/xschem/%.spice)
	signoff extract signoff/core.toml core
	python3 tools/merge_fingers.py build/extracted/core.spice spice/core_cells.spice core $@

# sequencer
SEQUENCER_RTL := rtl/sequencer.sv
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: sequencer sequencer-bench sequencer-cosim sequencer-gates

all: sequencer

sequencer: sequencer-cosim sequencer-gates

build/sequencer/sequencer_tb.vvp: $(SEQUENCER_RTL) model/settling.sv tb/sequencer_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer_tb -o $@ $^

# make fails only when the bench never printed its figure
sequencer-bench: build/sequencer/sequencer_tb.vvp
	vvp -n $< | tee build/sequencer/sequencer_tb.log
	@grep -q '^sequencer\.failures = [0-9][0-9]*$$' build/sequencer/sequencer_tb.log || \
	  { echo "sequencer bench printed no failure count"; exit 1; }

build/sequencer/sequencer_cosim.vvp: $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $<

sequencer-cosim: build/sequencer/sequencer_cosim.vvp

# blackbox stubs with the ports in the order of the kit's subcircuits, supplies left out
build/sequencer/kit_cells.v: $(STDCELL_SPICE)
	@mkdir -p $(@D)
	awk 'tolower($$1) == ".subckt" && $$2 ~ /^sg13g2_/ { \
	  ports = ""; \
	  for (i = 3; i <= NF; i++) if ($$i != "VDD" && $$i != "VSS") ports = ports (ports == "" ? "" : ", ") $$i; \
	  if (ports != "") printf "module %s (%s);\n  inout %s;\nendmodule\n", $$2, ports, ports }' $< > $@

build/sequencer/sequencer_gates.spice: $(SEQUENCER_RTL) synth/sequencer.tcl synth/sequencer_gates.sv \
  build/sequencer/kit_cells.v
	yosys -q -l build/sequencer/synth.log -c synth/sequencer.tcl
	sed -E 's/^(X[^ ]*( [^ ]+)*) (sg13g2_[A-Za-z0-9_]+)$$/\1 vddd vss \3/' \
	  build/sequencer/sequencer_gates.raw.spice > $@.tmp
	awk 'NR == FNR { if (tolower($$1) == ".subckt") ports[$$2] = NF - 2; next } \
	  /^X/ { if (!($$NF in ports) || ports[$$NF] != NF - 2) { print "wrong node count on " $$1 " " $$NF; bad = 1 } } \
	  END { exit bad }' $(STDCELL_SPICE) $@.tmp
	grep -q '^\.SUBCKT sequencer_gates pd clk ota_en bias_en ota_on hold ready vddd vss$$' $@.tmp
	mv $@.tmp $@

sequencer-gates: build/sequencer/sequencer_gates.spice

# sequencer through the kit's OpenROAD flow
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(CURDIR)/build/flow
FLOW_FILES := flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl \
  flow/post_cts.tcl
FLOW_DESIGN := ihp-sg13g2/sequencer/base

# The flow shares the machine, so OpenROAD gets two threads and the steps run one at a time.
# Yosys and KLayout write into HOME, and the GUI that draws the final pictures wants a runtime
# folder in /tmp, so both are kept under the build folder.
FLOW_MAKE = HOME=$(FLOW_WORK)/home XDG_RUNTIME_DIR=$(FLOW_WORK)/runtime \
  $(MAKE) -j1 --no-print-directory -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile \
  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) FLOW_VARIANT=base NUM_CORES=2

.PHONY: flow flow-bench

flow: $(FLOW_WORK)/flow.done

# the flow does not track its configuration, so a change starts it afresh
$(FLOW_WORK)/flow.done: $(SEQUENCER_RTL) $(FLOW_FILES)
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)/home
	mkdir -p -m 700 $(FLOW_WORK)/runtime
	$(FLOW_MAKE) > $(FLOW_WORK)/flow.log 2>&1 || \
	  { tail -n 20 $(FLOW_WORK)/flow.log; echo "flow failed, log in $(FLOW_WORK)/flow.log"; exit 1; }
	touch $@

flow-bench: $(FLOW_WORK)/flow.done flow/slacks.tcl flow/figures.py
	rm -f $(FLOW_WORK)/reports/$(FLOW_DESIGN)/6_slacks.txt
	$(FLOW_MAKE) run RUN_SCRIPT=$(CURDIR)/flow/slacks.tcl RUN_LOG_NAME_STEM=6_slacks \
	  > $(FLOW_WORK)/slacks.log 2>&1 || \
	  { tail -n 20 $(FLOW_WORK)/slacks.log; echo "timing of the routed sequencer failed"; exit 1; }
	python3 flow/figures.py $(FLOW_WORK)/reports/$(FLOW_DESIGN)/6_slacks.txt \
	  $(FLOW_WORK)/logs/$(FLOW_DESIGN)/5_2_route.json
