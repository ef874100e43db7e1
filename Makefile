PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_RUN := build/signoff/agrtrackhold.sim.transfer/spec/transfer/tt
comma := ,
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

.PHONY: all deps rtl logic layout macro layout-plot extracted test signoff check main held-plot settling-plot crossings \
	mismatch flow model-parameters spectrum static thd-sweep fd-corners fd-crossings compare-extraction clean

all: rtl

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

rtl: build/rtl/agr_logic.vvp

build/rtl/agr_logic.vvp: rtl/agr_logic.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s agr_logic -o $@ $<

# routed test logic and its netlist in kit standard cells, for the macro
FLOW_RESULTS := build/flow/results/ihp-sg13g2/agr_logic/base
FLOW_SOURCES := rtl/agr_logic.sv flow/agr_logic_flow.sh flow/config.mk flow/agr_logic.sdc flow/make_tracks.tcl \
	flow/fastroute.tcl
LOGIC_CDL := build/logic/agr_logic.cdl
STDCELL_CDL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl

logic: $(LOGIC_CDL)

$(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.odb &: $(FLOW_SOURCES)
	bash flow/agr_logic_flow.sh build/flow

# the port order of the instance Xlogic in agr_top
$(LOGIC_CDL): $(FLOW_RESULTS)/6_final.odb flow/write_logic_cdl.tcl
	mkdir -p $(@D)
	CDL_ODB=$< CDL_MASTERS=$(STDCELL_CDL) CDL_OUT=$@ CDL_PORTS="VDD VSS clk test_en stretch flag" \
		openroad -no_init -no_splash -exit flow/write_logic_cdl.tcl

layout: build/layout/agr_core.gds build/layout/agr_sampler.gds build/layout/agr_clockgen.gds

build/layout/%.gds: layout/%.py layout/agr_draw.py
	$(KLAYOUT) $<

# drawn cells, each judged by signoff/agrtrackhold_NAME.toml for agr_NAME
DRAWN := agr_core agr_sampler agr_clockgen
EXTRACTED := $(DRAWN:%=build/extracted/%_merged.spice)

extracted: $(EXTRACTED)

# a configuration names a cell's netlist by the entry CELL_extracted of its [vars], which is blanked
# here, so signoff extracts Magic's netlist from the layout
build/extracted/%.spice: build/layout/%.gds
	$(SIGNOFF) extract signoff/agrtrackhold_$(*:agr_%=%).toml $* -D $*_extracted=

build/extracted/%_merged.spice: build/extracted/%.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

.SECONDARY: $(DRAWN:%=build/extracted/%.spice) build/extracted/agr_top.spice

# The macro is assembled from the drawn blocks and the routed logic, and its
# extraction is matched against a schematic that includes the logic's CDL.
build/layout/agr_top.gds: build/layout/agr_core.gds build/layout/agr_sampler.gds build/layout/agr_clockgen.gds \
	$(FLOW_RESULTS)/6_final.gds
build/extracted/agr_top.spice: $(LOGIC_CDL)

macro: build/layout/agr_top.gds build/lef/agr_top.lef build/extracted/agr_top_merged.spice

build/lef/agr_top.lef: build/layout/agr_top.gds layout/write_lef.py
	$(PYTHON) layout/write_lef.py $< --cell agr_top --out $@

layout-plot: doc/agr_core_layout.png doc/agr_sampler_layout.png doc/agr_clockgen_layout.png doc/agr_top_layout.png

doc/%_layout.png: build/layout/%.gds layout/plot_layout.py
	$(KLAYOUT) layout/plot_layout.py -rd cell=$*

test: rtl
	cd measure && $(PYTHON) -m unittest -v test_agr_measure test_agr_stress test_agr_samples test_agr_noise \
		test_agr_logic_bench test_agr_phases_cosim test_agr_coupling
	cd tests && $(PYTHON) -m unittest -v test_loop_gain test_rule_figures test_merge_fingers test_write_lef test_fd_netlist
	cd model && PYTHONPATH=../measure $(PYTHON) -m unittest -v test_agr_model test_agr_spectrum test_agr_thd_sweep

# The configurations run side by side, each into its own log, which is
# printed whole once all have ended, so the macro's long runs overlap the main
# configuration's.
signoff: rtl logic layout $(EXTRACTED) macro
	@mkdir -p build/signoff
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		rm -f build/signoff/$$name.log build/signoff/$$name.status; \
		( $(SIGNOFF) run $$config > build/signoff/$$name.log 2>&1; \
		  echo $$? > build/signoff/$$name.status ) & \
	done; wait
	@status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config:"; \
		cat build/signoff/$$name.log; \
		[ "$$(cat build/signoff/$$name.status 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; \
	exit $$status

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# make main plots into build/, held-plot redraws the committed curve
main: deps rtl layout $(EXTRACTED)
	$(SIGNOFF) sim signoff/agrtrackhold.toml transfer --corner tt
	cd measure && $(PYTHON) plot_held.py ../$(MAIN_RUN)/transfer.txt ../build/held_output.png \
		"transfer bench, typical corner, drawn blocks extracted"

held-plot: main
	cp build/held_output.png doc/held_output.png

SETTLING_RUN := build/signoff/agrtrackhold.sim.settling/spec/settling/tt

settling-plot: deps rtl layout $(EXTRACTED)
	$(SIGNOFF) sim signoff/agrtrackhold.toml settling --corner tt
	cd measure && $(PYTHON) plot_settling.py ../$(SETTLING_RUN)/settling.txt ../doc/settling.png \
		"settling bench, typical corner, drawn blocks extracted"

crossings: rtl layout $(EXTRACTED)
	$(SIGNOFF) run crossings/agrtrackhold_crossings.toml -v

fd-crossings: rtl
	$(SIGNOFF) run crossings/agrtrackhold_fd_crossings.toml -v

mismatch: rtl
	$(SIGNOFF) sim signoff/agrtrackhold.toml offset --corner tt --samples 300 --schematic
	$(PYTHON) measure/agr_samples.py build/signoff/agrtrackhold.sim.offset/spec/offset offset_mv

flow:
	bash flow/agr_logic_flow.sh build/flow

# model parameters at the typical and the worst THD corner, copied out of
# the run folder that each signoff sim empties
MODEL_CORNERS := tt ss_hot
MODEL_RUN := build/signoff/agrtrackhold.sim.model/spec/model

model-parameters: rtl layout $(EXTRACTED)
	mkdir -p build/model
	for corner in $(MODEL_CORNERS); do \
		$(SIGNOFF) sim signoff/agrtrackhold.toml model --corner $$corner || exit 1; \
		cp $(MODEL_RUN)/$$corner/agr_model.par build/model/$$corner.par || exit 1; \
	done

spectrum:
	$(PYTHON) model/agr_spectrum.py spectrum build/model/tt.par --avdd 3.3 \
		--plot doc/model_spectrum.png --title "model, 4096 points, noise on, typical corner"
	$(PYTHON) model/agr_spectrum.py spectrum build/model/ss_hot.par --avdd 3.0

static:
	$(PYTHON) model/agr_spectrum.py static build/model/tt.par --avdd 3.3 --points 1024 --noise 0 \
		--plot doc/model_static.png --title "model, 1024 levels, noise off, typical corner"
	$(PYTHON) model/agr_spectrum.py static build/model/ss_hot.par --avdd 3.0 --points 1024 --noise 0

# THD against input frequency: the model bench at each corner (its
# parameters and its transistor THD at 7/64), the thd_nyquist deck at each
# corner, then the model over the odd bins of 64 with each corner's parameters
SWEEP_CORNERS := tt:3.3 ss_cold:3.0 ss_hot:3.0 ff_hot:3.6
SWEEP_NAMES := $(foreach pair,$(SWEEP_CORNERS),$(firstword $(subst :, ,$(pair))))
SWEEP_RUN := build/sweep
NYQUIST_RUN := build/signoff/agrtrackhold.sim.thd_nyquist/spec/thd_nyquist

thd-sweep: rtl layout $(EXTRACTED)
	mkdir -p $(SWEEP_RUN)
	$(SIGNOFF) sim signoff/agrtrackhold.toml model --corner $(subst $(eval) ,$(comma),$(SWEEP_NAMES)) -j 2
	for corner in $(SWEEP_NAMES); do \
		cp $(MODEL_RUN)/$$corner/agr_model.par $(SWEEP_RUN)/$$corner.par || exit 1; \
		cp $(MODEL_RUN)/$$corner/thd/thd.txt $(SWEEP_RUN)/$$corner.thd7.txt || exit 1; \
	done
	$(SIGNOFF) sim signoff/agrtrackhold.toml thd_nyquist --corner $(subst $(eval) ,$(comma),$(SWEEP_NAMES)) -j 4
	for corner in $(SWEEP_NAMES); do \
		cp $(NYQUIST_RUN)/$$corner/thd.txt $(SWEEP_RUN)/$$corner.thd31.txt || exit 1; \
	done
	$(PYTHON) model/agr_thd_sweep.py --folder $(SWEEP_RUN) $(SWEEP_CORNERS:%=--corner %) --plot doc/thd_frequency.png

# the differential follow-on beyond its CI rows: THD and the nominal supply
# ripple at every corner, the ripple over three mismatch samples at every
# corner and over eight at tt, and the phases over 30 samples at tt. Every
# run is made and printed; the target fails if any run failed or missed a row.
FD_CORNERS := tt,ss_cold,ss_hot,ff_hot
FD_RUN := build/fd-corners
FD_SIMS := fd_thd:$(FD_CORNERS):0 fd_supply:$(FD_CORNERS):0 fd_supply:$(FD_CORNERS):3 fd_supply:tt:8 fd_phases:tt:30

fd-corners: rtl
	mkdir -p $(FD_RUN)
	@status=0; \
	for sim in $(FD_SIMS); do \
		bench=$${sim%%:*}; rest=$${sim#*:}; corners=$${rest%:*}; samples=$${rest##*:}; \
		out=$(FD_RUN)/$$bench.$$samples; \
		echo "$(SIGNOFF) sim signoff/agrtrackhold_fd.toml $$bench --corner $$corners --samples $$samples -j 8 --out $$out"; \
		$(SIGNOFF) sim signoff/agrtrackhold_fd.toml $$bench --corner $$corners --samples $$samples -j 8 --out $$out || status=1; \
	done; \
	exit $$status

# transistor chain on Magic's netlists of the drawn blocks and on the merged ones, at tt
COMPARE_BENCHES ?= transfer settling thd offset
COMPARE_SAMPLES ?= 30
COMPARE_JOBS ?= 2
COMPARE_RUN := build/compare-extraction

compare-extraction: rtl layout $(EXTRACTED)
	mkdir -p $(COMPARE_RUN)
	for bench in $(COMPARE_BENCHES); do \
		for netlist in magic merged; do \
			options="--corner tt -j $(COMPARE_JOBS) --out $(COMPARE_RUN)/$$netlist.$$bench"; \
			[ $$bench = offset ] && options="$$options --samples $(COMPARE_SAMPLES)"; \
			[ $$netlist = magic ] && options="$$options $(DRAWN:%=-D %_extracted=)"; \
			log=$(COMPARE_RUN)/$$netlist.$$bench.log; \
			echo "$(SIGNOFF) sim signoff/agrtrackhold.toml $$bench $$options"; \
			start=$$(date +%s); \
			$(SIGNOFF) sim signoff/agrtrackhold.toml $$bench $$options > $$log 2>&1; \
			status=$$?; \
			echo "seconds $$(( $$(date +%s) - start )) exit $$status" >> $$log; \
		done; \
	done
	@for bench in $(COMPARE_BENCHES); do \
		for netlist in magic merged; do \
			echo "$$bench on the $$netlist netlists:"; \
			grep -E "^$$bench tt|^seconds" $(COMPARE_RUN)/$$netlist.$$bench.log; \
			grep -q "^seconds .* exit 0$$" $(COMPARE_RUN)/$$netlist.$$bench.log || exit 1; \
		done; \
	done

clean:
	rm -rf build
