# benlat: build, test and sign off
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells test demo signoff clean crossings plots

all: cells

# generated netlists: rebuilt from their generator, and must equal the committed copy
cells:
	cd cells && tclsh gen_arrays.tcl >/dev/null
	git diff --exit-code -- cells/bl_cbeta.sp cells/bl_calpha.sp

test:
	tclsh tests/run.tcl

# the carrier demo at the typical corner
demo:
	$(SIGNOFF) sim signoff/benlat.toml carrier --corner tt

signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build

# recorded runs outside CI; their results are committed beside the configuration
CROSSINGS := ss_3v0_hot ss_3v0_hot_rbcs ff_3v0_hot ff_3v6_cold ff_3v6_cold_rwcs
crossings:
	@for corner in $(CROSSINGS); do for bench in ota clock; do \
	    $(SIGNOFF) sim runs/crossings.toml $$bench --corner $$corner | grep -E '^(row|$$bench )' ; \
	done; done | tee runs/crossings.txt

# the datasheet's response plot, from the lattice runs of a signoff run at tt
plots:
	tclsh doc/plots/response.tcl build/signoff/benlat/spec/lattice/tt
