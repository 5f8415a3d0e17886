SIGNOFF ?= signoff
TCLSH ?= tclsh
IVERILOG ?= iverilog
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: all rtl test unit rtl-test signoff reference reference-sets clean

all: rtl
	$(SIGNOFF) sim signoff/lubeboost.toml power --corner tt --at emf=1.0 --samples 0 | tee build/power_tt.log
	@grep -o "harvest_pct=[^,]*" build/power_tt.log

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: $(RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $(RTL)

test: rtl unit rtl-test signoff

unit:
	$(TCLSH) tests/measure_test.tcl

# The co-simulation wrapper reaches into the sequencer by hierarchical names,
# so it is compiled on its own with every warning, and a warning fails.
rtl-test: rtl
	@mkdir -p build/tests
	$(IVERILOG) -g2012 -Wall -s sequencer_cosim -o build/tests/sequencer_cosim.vvp $(RTL) 2> build/tests/sequencer_cosim.txt; \
		status=$$?; cat build/tests/sequencer_cosim.txt; \
		[ $$status -eq 0 ] && ! grep -qi warning build/tests/sequencer_cosim.txt
	$(IVERILOG) -g2012 -o build/tests/seq_tb.vvp rtl/sequencer.sv tests/rtl/seq_tb.sv
	vvp -n build/tests/seq_tb.vvp
	$(IVERILOG) -g2012 -o build/tests/seq_reset_tb.vvp rtl/sequencer.sv tests/rtl/seq_reset_tb.sv
	vvp -n build/tests/seq_reset_tb.vvp

signoff: rtl
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# power with the tight settings and with every set the benches may run on,
# at tt +1.0 V and slow -1.0 V; too long for CI, so its results are recorded
# in the records. Every run is a target of its own, so make -j8 reference
# runs them side by side, one run folder each.
REFERENCE_POINTS := tt:1.0 slow:-1.0
REFERENCE_SETS := $(shell $(TCLSH) benches/converter.tcl numerics 2>/dev/null)
REFERENCE_RUNS := $(foreach point,$(REFERENCE_POINTS),$(foreach numerics,reference $(REFERENCE_SETS),\
	reference-run/$(subst :,_,$(point))/$(numerics)))
.PHONY: $(REFERENCE_RUNS)

reference-sets:
	@[ -n "$(strip $(REFERENCE_SETS))" ] || { echo "no settings to compare" >&2; exit 1; }

# a run that fails still leaves its output for the comparison to judge
$(REFERENCE_RUNS): reference-run/%: rtl reference-sets
	@mkdir -p build/reference
	@name=$*; point=$${name%/*}; numerics=$${name#*/}; corner=$${point%%_*}; emf=$${point#*_}; \
	run=build/reference/$$point.$$numerics; rm -rf $$run $$run.sim $$run.log; \
	echo "power $$corner emf=$$emf, $$numerics settings"; \
	LUBEBOOST_NUMERICS=$$numerics $(SIGNOFF) sim signoff/lubeboost.toml power --corner $$corner \
		--at emf=$$emf --samples 0 --out $$run > $$run.sim 2>&1; \
	cp $$run/spec/power/$${corner}_emf_$$emf/command.log $$run.log 2>/dev/null || : > $$run.log

reference: $(REFERENCE_RUNS)
	@for point in $(subst :,_,$(REFERENCE_POINTS)); do \
		outputs=""; \
		for numerics in $(REFERENCE_SETS); do outputs="$$outputs $$numerics=build/reference/$$point.$$numerics.log"; done; \
		echo "power $$point against the reference:"; \
		$(TCLSH) benches/reference.tcl build/reference/$$point.reference.log $$outputs || status=1; \
	done; exit $${status:-0}

clean:
	rm -rf build
