# ovalo-burst build and check targets

RTL := rtl/sar_trim.sv rtl/sar_trim_cosim.sv

.PHONY: all check test signoff main tables stimuli probes cosim model model-records datasheet-plots rst-window logic flow trim-cover crossed layout cpu-time gate-study

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: stimuli probes cosim model

# what CI runs; the tests first, so that a stale generated file in benches/ fails them.
# The logic bench runs inside signoff run (bench logic_bench); make logic runs it alone.
check: test cosim model layout signoff

test:
	python3 -m pytest -q tests

# Each configuration's output is kept in build/signoff-NAME.log. burst_la, the longest, runs in the
# background while the others run one after another, because its last runs and its planted faults leave
# cores idle. The last lines repeat every verdict and, for a configuration that failed, its failing items
# that are not on the pending list and its last lines, so that the end of a CI log says which one failed
# and why.
LONGEST := signoff/burst_la.toml

signoff: cosim model layout
	@status=0; failed=""; \
	signoff run $(LONGEST) > build/signoff-$$(basename $(LONGEST) .toml).log 2>&1 & longest=$$!; \
	for config in $(filter-out $(LONGEST),$(CONFIGS)) $(LONGEST); do name=$$(basename $$config .toml); \
	    if [ $$config = $(LONGEST) ]; then wait $$longest; rc=$$?; \
	    else signoff run $$config > build/signoff-$$name.log 2>&1; rc=$$?; fi; \
	    cat build/signoff-$$name.log; \
	    if [ $$rc -ne 0 ]; then status=1; failed="$$failed $$name"; fi; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	echo "verdicts:"; for config in $(CONFIGS); do grep -h "^SIGNOFF" build/signoff-$$(basename $$config .toml).log | cut -c1-120; done; \
	for name in $$failed; do echo "$$name failed:"; grep -h -E "^ +fail " build/signoff-$$name.log | grep -v "\[open:" | cut -c1-240; \
	    tail -3 build/signoff-$$name.log | cut -c1-240; done; exit $$status

# CPU time of the last signoff run: ngspice's analysis time of every deck, and the CPU time that each
# command bench prints
cpu-time:
	@find build/signoff \( -name run.log -o -name command.log \) -exec cat {} + | awk \
	    '/Total analysis time \(seconds\) =/ {total += $$NF} /^run time .* s CPU/ {total += $$3} \
	     END {if (total == 0) exit 1; printf "%.0f CPU-s, %.1f CPU-minutes\n", total, total / 60}'

# the main job: the quiet burst after a loud one, at tt
main: cosim
	signoff sim signoff/burst_la.toml burst_duty --corner tt --out build/main
	python3 -m burstla.plot build/main/spec/burst_duty/tt/burst_duty.raw build/burst_duty_tt.png "burst_duty at tt, schematic"

# generated inputs of the benches, committed; tests/test_stimuli.py checks that they are current
stimuli:
	python3 -m burstla.stimuli benches/stim
	python3 -m burstla.model_fit benches/stim

probes:
	python3 -m burstla.netlist spice/burst_la.spice benches/probes

# sizing tables, committed; about two minutes
tables:
	python3 sizing/npn_table.py sizing/tables/npn13g2.csv
	python3 sizing/mos_table.py sizing/tables/sg13_hv.csv

# vlnggen names its library after the first .v file, so the wrapper is copied under that name
cosim: build/cosim/sar_trim_cosim.so

build/cosim/sar_trim_cosim.so: $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cp rtl/sar_trim.sv build/cosim/sar_trim.sv
	cp rtl/sar_trim_cosim.sv build/cosim/sar_trim_cosim.v
	cd build/cosim && ngspice vlnggen -- -sv --top-module sar_trim_cosim sar_trim_cosim.v sar_trim.sv > vlnggen.log 2>&1
	test -f $@ || (tail -20 build/cosim/vlnggen.log; exit 1)

# the Verilog-A model, compiled from source; the model bench loads it
model: build/model/burst_la.osdi

build/model/burst_la.osdi: model/burst_la.va
	mkdir -p build/model
	openvaf model/burst_la.va -o $@

# Records on the model, outside CI: it is fitted at each corner by the model bench (the same command as
# CI), then runs the acquisition sweep from 10 to 600 mVpp and 1,000 bursts of random amplitude at each
# corner. It writes doc/model_sweep.csv, doc/model_bursts.csv and the sweep's plot; about 50 CPU-minutes.
model-records: model layout
	python3 -m burstla.model_records --out build/model_records -j 3
	python3 -m burstla.datasheet_plots --sweep doc/model_sweep.csv --out doc/plots

# Rows 1 and 4 with rst falling 0 to 4.8 ns before the first bit and lasting 2.5 to 10 ns, at tt, slow_cold
# and fast_hot, outside CI; it rewrites doc/rst_window.csv and reuses the runs in build/rst_window whose
# inputs are unchanged. About 150 CPU-minutes, three runs at a time.
rst-window: layout
	python3 -m burstla.rst_window --out build/rst_window --table doc/rst_window.csv

# the datasheet's curves and its table of every row from the last sign-off run of burst_la
datasheet-plots:
	python3 -m burstla.datasheet_plots --signoff build/signoff/burst_la --out doc/plots
	python3 -m burstla.datasheet_table --limits signoff/burst_la.limits.toml signoff/burst_la.toml \
	    --values build/signoff/burst_la/spec/values.csv --out doc/signoff_table.rst \
	    --model build/signoff/burst_la/spec/model --model-out doc/model_parameters.rst

logic: rtl/sar_trim.sv rtl/tb_sar_trim.sv
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb_sar_trim.vvp rtl/sar_trim.sv rtl/tb_sar_trim.sv
	vvp -n build/logic/tb_sar_trim.vvp | tee build/logic/tb_sar_trim.log
	grep -q '^failures = 0$$' build/logic/tb_sar_trim.log
	grep -q '^unknown_outputs = 0$$' build/logic/tb_sar_trim.log

# the trim logic through the kit's OpenROAD flow alone, as bench logic_flow runs it; about 3 CPU-minutes
flow:
	python3 flow/run.py build/flow

# The search must end on the code nearest the chain's null, as a DC sweep of all 32 codes with
# thalf high finds it, on three mismatch samples at tt and slow_cold. A sample beyond the DAC
# range still counts, on code 0 or 31, although its null cannot be measured, so the exit status
# of signoff sim is ignored and the six logs are read instead.
trim-cover: cosim
	-BURSTLA_TRIM_SWEEP=1 signoff sim signoff/burst_la.toml trim --corner tt,slow_cold --samples 3 -j 2 --out build/trim_cover
	grep -H "^code =\|sweep_best_code\|offset_mv" build/trim_cover/spec/trim/*/command.log
	test "$$(grep -l '^sweep_match = 1$$' build/trim_cover/spec/trim/*/command.log | wc -l)" -eq 6

# Each block's shortest bench at the crossings of process, supply, temperature and passives that the
# specification's ranges allow, outside CI; the design notes record the table. About 20 CPU-minutes.
CROSSED := ss_hot,ff_cold,ff_hot_low,ss_cold_high,tt_wcs,tt_bcs
crossed: layout
	for bench in la_ac pol_step dac_levels atc_settle; do \
	    signoff sim benches/crossed/crossed.toml $$bench --corner $(CROSSED) -j 4 --out build/crossed/$$bench || exit 1; done

# Each drawn block's GDS (not committed), its extracted netlist with the MOS fingers merged back, and its
# picture. The extraction runs with -D pex_BLOCK= so that Magic's own netlist is written before the merged one
# exists. The PCells and the picture need the klayout module.
DRAWN := atc_core lvl_shift sub_net ch_stage cml_drv

layout: $(addprefix layout-,$(DRAWN))

layout-%:
	python3 layout/$*.py build/gds/$*.gds
	signoff extract -D pex_$*= --out build/pex/log/$* --to build/pex/magic signoff/$*.toml $*
	python3 layout/merge_fingers.py build/pex/magic/$*.spice build/pex/$*.spice
	$${PYTHON_EXE:-/opt/eda/bin/python3} layout/plot.py build/gds/$*.gds doc/plots/$*_layout.png

# atc_settle and a short burst_duty with the charging gate adaptive or held, at every corner; it rewrites
# the current circuit's rows of doc/gate_study.csv. About 150 CPU-minutes, three runs at a time.
gate-study:
	python3 -m burstla.gate_study --out build/gate --table doc/gate_study.csv --design current
