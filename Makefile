# benlat: build, test and sign off
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells layout netlist test demo signoff clean crossings crossings-topcode topcode-codes sweeps noise notch-trace notch-corners code-table plots

all: cells layout

# generated netlists: rebuilt from their generator, and must equal the committed copy
cells:
	cd cells && tclsh gen_arrays.tcl >/dev/null
	git diff --exit-code -- cells/bl_cbeta.sp cells/bl_calpha.sp

# the beta stage's layout, drawn by Magic from the kit's device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	mkdir -p build/layout
	rm -f build/layout/bl_beta.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bl_beta.tcl </dev/null >bl_beta.log 2>&1 \
	    || { tail -5 build/layout/bl_beta.log; exit 1; }
	test -s build/layout/bl_beta.gds

# the code register's gate netlist, from a fresh run of its flow (about a minute)
netlist:
	rm -rf build/flow
	SIGNOFF_DIR=build/flow tclsh benches/flow.tcl
	cp build/flow/bl_coef.sp cells/bl_coef.sp

test:
	tclsh tests/run.tcl

# the demo: the whole IP with its register filtering the carrier at tt (runs/top.toml), with
# its progress in simulated time; over an hour of one core
demo: layout
	tclsh benches/demo.tcl

signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build

# recorded runs outside CI; their results are committed beside the configuration
CROSSINGS := ss_3v0_hot ss_3v0_hot_rbcs ff_3v0_hot ff_3v6_cold ff_3v6_cold_rwcs
# the level shifters at the fastest crossing with vddd at both ends (1.32 and 1.08 V)
crossings:
	@{ echo "# made by make crossings from runs/crossings.toml; do not edit"; \
	for corner in $(CROSSINGS); do for bench in ota clock startup; do \
	    $(SIGNOFF) sim runs/crossings.toml $$bench --corner $$corner | grep -E '^(row|$$bench )' ; \
	done; done; \
	for corner in ff_3v6_cold ff_3v6_cold_d108; do \
	    $(SIGNOFF) sim runs/crossings.toml lshift --corner $$corner | grep -E '^(row|lshift )' ; \
	done; } | tee runs/crossings.txt

# codes +56, +61 and -63 at the sign-off corners, the extracted beta stage (nine whole-core
# runs, about 20 minutes of nine cores); CI runs code +63
topcode-codes: layout
	echo "# made by make topcode-codes from runs/topcode_codes.toml; do not edit" > runs/topcode_codes.txt
	$(SIGNOFF) sim runs/topcode_codes.toml topcode 2>&1 | grep -E '^(row|topcode )' >> runs/topcode_codes.txt
	for corner in tt slow_cold fast_hot; do echo "== $$corner"; \
	    grep -E '^(note|runner)' build/signoff/topcode_codes.sim.topcode/spec/topcode/$$corner/command.log; \
	done >> runs/topcode_codes.txt
	cat runs/topcode_codes.txt

# the datasheet's transistor sweep at tt, extracted beta stage: 38 impulse runs of 115 to 564
# clocks and the carrier run of 342 (6,449 clocks, some 14 hours of one core), one a core at
# a time
sweeps: layout
	tclsh runs/sweep_codes.tcl
	echo "# made by make sweeps from runs/sweeps.toml and runs/sweep_codes.txt; do not edit" > runs/sweeps.txt
	$(SIGNOFF) sim runs/sweeps.toml sweep 2>&1 | grep -E '^(row|sweep )' >> runs/sweeps.txt
	grep -E '^(note|runner)' build/signoff/sweeps.sim.sweep/spec/sweep/tt/command.log >> runs/sweeps.txt
	cat runs/sweeps.txt

# the notch over the six mismatch samples at slow_cold and fast_hot, read over 256 samples
# (twelve whole-core runs of 298 clocks, one a core at a time), and the worst of them again at
# half the step bound
notch-corners: layout
	echo "# made by make notch-corners at commit $$(git rev-parse --short HEAD) from runs/notch_corners.toml and runs/notch_fine.tcl; do not edit" > runs/notch_corners.txt
	$(SIGNOFF) sim runs/notch_corners.toml notch --corner slow_cold,fast_hot 2>&1 | grep -E '^(row|notch )' >> runs/notch_corners.txt
	grep -E '^notch_mismatch_256,' build/signoff/notch_corners.sim.notch/spec/values.csv >> runs/notch_corners.txt
	tclsh runs/notch_fine.tcl >> runs/notch_corners.txt
	cat runs/notch_corners.txt

# the top codes at ss 3.0 V 105 C, the extracted beta stage (about 20 minutes of four cores)
crossings-topcode: layout
	echo "# made by make crossings-topcode from runs/crossings.toml; do not edit" > runs/crossings_topcode.txt
	$(SIGNOFF) sim runs/crossings.toml topcode --corner ss_3v0_hot 2>&1 | grep -E '^(row|topcode )' >> runs/crossings_topcode.txt
	grep -E '^(note|runner)' build/signoff/crossings.sim.topcode/spec/topcode/ss_3v0_hot/command.log >> runs/crossings_topcode.txt
	cat runs/crossings_topcode.txt

# the datasheet's code table from the model at tt, with the parameters of a model bench run
# the notch depth of the model with the OTA gains raised stage by stage (seconds of Icarus)
notch-trace:
	echo "# made by make notch-trace (model/notch_trace.tcl, model/params_tt.txt); do not edit" > runs/notch_trace.txt
	tclsh model/notch_trace.tcl model/params_tt.txt >> runs/notch_trace.txt
	cat runs/notch_trace.txt

code-table:
	tclsh model/code_table.tcl model/params_tt.txt doc/code_table.rst

# the datasheet's noise estimate at tt (.noise of every OTA position and kT/C), doc/noise.rst
noise:
	tclsh doc/noise/noise.tcl

# the datasheet's plots: the responses, from the lattice runs of a signoff run at tt (RUN names
# that run in the title), and the
# model's code table; they need gnuplot, which a fresh machine lacks
plots:
	command -v gnuplot >/dev/null || { apt-get update && apt-get install -y gnuplot-nox; }
	tclsh doc/plots/response.tcl build/signoff/benlat/spec/lattice/tt "$(RUN)"
	tclsh doc/plots/code_table.tcl
