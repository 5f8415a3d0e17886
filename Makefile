SIGNOFF ?= signoff
TCLSH ?= tclsh
IVERILOG ?= iverilog
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: all rtl test unit rtl-test signoff clean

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

clean:
	rm -rf build
