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

# power with the tight settings and with the bench's own, at tt +1.0 V and
# slow -1.0 V; too long for CI, so its results are recorded in the records
REFERENCE_POINTS := tt:1.0 slow:-1.0
reference: rtl
	@mkdir -p build/reference
	@for point in $(REFERENCE_POINTS); do \
		corner=$${point%%:*}; emf=$${point#*:}; \
		for numerics in reference bench; do \
			echo "power $$corner emf=$$emf, $$numerics settings"; \
			LUBEBOOST_NUMERICS=$$numerics $(SIGNOFF) sim signoff/lubeboost.toml power --corner $$corner \
				--at emf=$$emf --samples 0 > build/reference/$$corner$$emf.$$numerics.sim || exit 1; \
			cp build/signoff/lubeboost.sim.power/spec/power/$${corner}_emf_$$emf/command.log \
				build/reference/$$corner$$emf.$$numerics.log || exit 1; \
		done; \
		$(TCLSH) benches/reference.tcl build/reference/$$corner$$emf.reference.log \
			build/reference/$$corner$$emf.bench.log || status=1; \
	done; exit $${status:-0}

clean:
	rm -rf build
