PDK_ROOT ?= /opt/pdk
export PDK_ROOT

LEAVES := menbias_ref menbias_mirror menbias_buffer menbias_pdsw
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl seq flow layout layout-png wake startup-slow crossings opinfo datasheet signoff unit test clean

all: netlists rtl seq layout

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

# stale .mag files beside the script would be loaded instead of the generated cells
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -f *.mag layout/*.mag build/gds/menbias_buffer.gds
	@mkdir -p build/gds
	$(MAGIC) layout/menbias_buffer.tcl
	@test -s build/gds/menbias_buffer.gds

# needs a Python with the klayout module
PYTHON_EXE ?= python3

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/menbias_buffer.gds doc/menbias_buffer_layout.png

rtl: build/menbias_seq.vvp

build/menbias_seq.vvp: rtl/menbias_seq.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

seq: build/menbias_seq.spice

flow: build/flow/menbias_seq.cdl

FLOW_SOURCES := rtl/menbias_seq.sv flow/config.mk flow/constraint.sdc flow/pre_place.tcl flow/post_route.tcl \
    flow/final.tcl flow/figures.py flow/run.sh

build/flow/menbias_seq.cdl: $(FLOW_SOURCES)
	flow/run.sh build/flow

build/menbias_seq.spice: build/flow/menbias_seq.cdl scripts/seq_netlist.py
	python3 scripts/seq_netlist.py $< $(FLOW_HOME)/platforms/sky130hd/cdl/sky130hd.cdl \
	    $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $@

wake: all
	signoff sim signoff/menbias.toml wake --corner tt

# device operating points, which exist only in the schematic netlist
opinfo: all
	signoff sim signoff/menbias.toml opinfo --corner tt,ss_cold,ff_hot --schematic --out build/opinfo

# the start-up bench with the 100 us VDDA ramp, too long for CI
startup-slow: all
	signoff sim signoff/menbias.toml startup --corner tt,ss_cold,ff_hot --at ramp=100u --out build/startup_slow

# shortest bench of each block at the crossings, outside CI; figures go to doc/crossings.rst
CROSSINGS := ss_cold_rlow,ss_hot_low,ff_cold_low,ff_hot_low,ff_hot_low_rlow,ff_hot_rhigh,sf,fs
CROSSING_BENCHES := loop follow step bank monitor pd

crossings: all
	@status=0; for bench in $(CROSSING_BENCHES); do \
	    signoff sim signoff/crossings/menbias_crossings.toml $$bench --corner $(CROSSINGS) -j 4 \
	        --out build/crossings/$$bench || status=1; done; \
	signoff sim signoff/crossings/menbias_crossings.toml wake --corner $(CROSSINGS) --at vcol=1.5 -j 4 \
	    --out build/crossings/wake || status=1; exit $$status

# datasheet, README results and plots from a finished signoff run of both configurations (RUN,
# default build/signoff from make signoff) on commit COMMIT, with the sweeps that CI does not run.
# signoff sim exits 1 when a row misses at a corner, as iq does at ff_hot, so its status is not
# taken here; scripts/datasheet.py reads every run again and stops on any that it cannot read.
RUN ?= build/signoff
COMMIT ?= $(shell git rev-parse HEAD)
DATASHEET := build/datasheet
DATASHEET_SIM := signoff sim signoff/menbias.toml
DATASHEET_CORNERS := --corner tt,ss_cold,ff_hot -j 3

datasheet: all layout-png
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib
	test -s $(RUN)/menbias/spec/values.csv && test -s $(RUN)/menbias_buffer/spec/values.csv
	rm -rf $(addprefix $(DATASHEET)/,sleep.dat loop_line iout_vcol offset supply)
	$(DATASHEET_SIM) loop_line $(DATASHEET_CORNERS) --at cline=5p,10p,20p,40p,80p --out $(DATASHEET)/loop_line || true
	$(DATASHEET_SIM) iout_vcol $(DATASHEET_CORNERS) --out $(DATASHEET)/iout_vcol || true
	$(DATASHEET_SIM) offset $(DATASHEET_CORNERS) --samples 0 --out $(DATASHEET)/offset || true
	$(DATASHEET_SIM) supply $(DATASHEET_CORNERS) --at edge=1e-7 --out $(DATASHEET)/supply || true
	python3 model/sleep_curve.py $(RUN)/menbias/spec/model/tt/model_parameters.txt $(DATASHEET)/sleep.dat
	python3 scripts/datasheet.py collect $(COMMIT) $(RUN) $(DATASHEET) doc/datasheet_values.csv
	python3 scripts/datasheet.py plots $(RUN) $(DATASHEET) doc
	python3 scripts/datasheet.py render doc/datasheet_values.csv

signoff: all
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

unit:
	python3 -c 'import numpy, pytest' 2>/dev/null || python3 -m pip install --quiet pytest numpy
	python3 -m pytest -q tests

test: signoff
	$(MAKE) opinfo
	$(MAKE) unit

clean:
	rm -rf build
