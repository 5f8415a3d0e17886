SIGNOFF ?= signoff
TCLSH ?= tclsh
IVERILOG ?= iverilog
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: all rtl test unit rtl-test signoff reference clean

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

rtl-test: rtl
	@mkdir -p build/tests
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
# in the records
REFERENCE_POINTS := tt:1.0 slow:-1.0
REFERENCE_SETS = $(shell $(TCLSH) benches/converter.tcl numerics)
reference: rtl
	@mkdir -p build/reference
	@sets="$(REFERENCE_SETS)"; [ -n "$$sets" ] || { echo "no settings to compare" >&2; exit 1; }; \
	for point in $(REFERENCE_POINTS); do \
		corner=$${point%%:*}; emf=$${point#*:}; outputs=""; \
		for numerics in reference $$sets; do \
			echo "power $$corner emf=$$emf, $$numerics settings"; \
			run=build/reference/$$corner$$emf.$$numerics; rm -rf $$run; \
			LUBEBOOST_NUMERICS=$$numerics $(SIGNOFF) sim signoff/lubeboost.toml power --corner $$corner \
				--at emf=$$emf --samples 0 --out $$run > $$run.sim; \
			cp $$run/spec/power/$${corner}_emf_$$emf/command.log $$run.log || : > $$run.log; \
			[ $$numerics = reference ] || outputs="$$outputs $$numerics=$$run.log"; \
		done; \
		echo "power $$corner emf=$$emf against the reference:"; \
		$(TCLSH) benches/reference.tcl build/reference/$$corner$$emf.reference.log $$outputs || status=1; \
	done; exit $${status:-0}

clean:
	rm -rf build
