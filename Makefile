# benlat: build, test and sign off
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells test demo signoff clean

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
