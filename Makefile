SIGNOFF ?= signoff
TCLSH ?= tclsh
IVERILOG ?= iverilog
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: all rtl test unit rtl-test signoff reference reference-rin reference-sets clean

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

# Reference points, BENCH:CORNER:EMF, run on the tight settings and on every
# set the benches may use; too long for CI, so their results are recorded in
# the records. Every run is a target of its own, so make -j12 reference runs
# them side by side, one run folder each. make reference-rin runs the rin
# point alone, as a power point takes hours.
REFERENCE_POINTS := power:tt:1.0 power:slow:-1.0 rin:fast:0.2
REFERENCE_SETS := $(shell $(TCLSH) benches/converter.tcl numerics 2>/dev/null)
reference_runs = $(foreach point,$(1),$(foreach numerics,reference $(REFERENCE_SETS),\
	reference-run/$(subst :,/,$(point))/$(numerics)))
REFERENCE_RUNS := $(call reference_runs,$(REFERENCE_POINTS))
.PHONY: $(REFERENCE_RUNS)

reference-sets:
	@[ -n "$(strip $(REFERENCE_SETS))" ] || { echo "no settings to compare" >&2; exit 1; }

# a run that fails still leaves its output for the comparison to judge
$(REFERENCE_RUNS): reference-run/%: rtl reference-sets
	@mkdir -p build/reference
	@bench=$(word 1,$(subst /, ,$*)); corner=$(word 2,$(subst /, ,$*)); \
	emf=$(word 3,$(subst /, ,$*)); numerics=$(word 4,$(subst /, ,$*)); \
	run=build/reference/$${bench}_$${corner}_$$emf.$$numerics; rm -rf $$run $$run.sim $$run.log; \
	echo "$$bench $$corner emf=$$emf, $$numerics settings"; \
	LUBEBOOST_NUMERICS=$$numerics $(SIGNOFF) sim signoff/lubeboost.toml $$bench --corner $$corner \
		--at emf=$$emf --samples 0 --out $$run > $$run.sim 2>&1; \
	cp $$run/spec/$$bench/$${corner}_emf_$$emf/command.log $$run.log 2>/dev/null || : > $$run.log

# every point is compared before the target fails
define reference_compare
[ -n "$(strip $(1))" ] || { echo "no reference points" >&2; exit 1; }; \
for point in $(1); do \
	bench=$${point%%:*}; place=$${point#*:}; corner=$${place%%:*}; emf=$${place#*:}; \
	name=$${bench}_$${corner}_$$emf; outputs=""; \
	for numerics in $(REFERENCE_SETS); do outputs="$$outputs $$numerics=build/reference/$$name.$$numerics.log"; done; \
	echo "$$bench $$corner emf=$$emf against the reference:"; \
	$(TCLSH) benches/reference.tcl $$bench build/reference/$$name.reference.log $$outputs || status=1; \
done; exit $${status:-0}
endef

reference: $(REFERENCE_RUNS)
	@$(call reference_compare,$(REFERENCE_POINTS))

reference-rin: $(call reference_runs,$(filter rin:%,$(REFERENCE_POINTS)))
	@$(call reference_compare,$(filter rin:%,$(REFERENCE_POINTS)))

clean:
	rm -rf build
