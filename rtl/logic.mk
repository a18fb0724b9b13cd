LOGIC_RTL := rtl/synchroniser.sv rtl/refloss.sv rtl/band_search.sv rtl/integrator.sv \
	rtl/lock_detect.sv rtl/sequencer.sv rtl/regs.sv rtl/pacholt_logic.sv
LOGIC_COSIM_RTL := $(LOGIC_RTL) rtl/pacholt_cosim.sv
LOGIC_BUILD := build/logic
LOGIC_COSIM := $(LOGIC_BUILD)/pacholt_cosim.so
LOGIC_COSIM_FLAGS ?=

.PHONY: logic-cosim logic-reset logic-cosim-check logic-bench logic-figures

logic-cosim: $(LOGIC_COSIM) $(LOGIC_BUILD)/pacholt_cosim_short_wait.so

# vlnggen names its output after the first .v file and finds none among .sv
# sources, so it writes .so, which is renamed. ngspice exits 0 even when the
# build fails, so the library itself is the test of success. The -- keeps
# ngspice from taking Verilator's options as its own.
define logic_vlnggen
	rm -rf $(LOGIC_BUILD)/$(1) $@
	mkdir -p $(LOGIC_BUILD)/$(1)
	cd $(LOGIC_BUILD)/$(1) && ngspice -- vlnggen --top-module pacholt_cosim \
		$(2) $(abspath $(LOGIC_COSIM_RTL)) > vlnggen.log 2>&1 \
		|| { tail -n 30 vlnggen.log; exit 1; }
	test -f $(LOGIC_BUILD)/$(1)/.so || { tail -n 30 $(LOGIC_BUILD)/$(1)/vlnggen.log; exit 1; }
	mv $(LOGIC_BUILD)/$(1)/.so $@
endef

$(LOGIC_COSIM): $(LOGIC_COSIM_RTL) rtl/logic.mk
	$(call logic_vlnggen,vlnggen,$(LOGIC_COSIM_FLAGS))

# the transistor loop run starts its ten cycles after a bias wait of two
# cycles, because 64 cycles of the whole transistor loop cost about 15 minutes
$(LOGIC_BUILD)/pacholt_cosim_short_wait.so: $(LOGIC_COSIM_RTL) rtl/logic.mk
	$(call logic_vlnggen,vlnggen_short_wait,$(LOGIC_COSIM_FLAGS) -GBIAS_WAIT_CYCLES=2)

logic-reset: $(LOGIC_RTL) tests/logic/reset_tb.sv
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -o $(LOGIC_BUILD)/reset_tb.vvp -s reset_tb $(LOGIC_RTL) tests/logic/reset_tb.sv
	vvp -n $(LOGIC_BUILD)/reset_tb.vvp | tee $(LOGIC_BUILD)/reset.log
	grep -q '^reset_unknowns = [0-9][0-9]*$$' $(LOGIC_BUILD)/reset.log

logic-cosim-check: $(LOGIC_COSIM) tests/logic/cosim_check.sp
	mkdir -p runs/logic
	cp tests/logic/cosim_check.sp runs/logic/
	cd runs/logic && ngspice -b cosim_check.sp > cosim_check.log 2>&1
	grep '^cosim_check_failures = ' runs/logic/cosim_check.log
	grep -q '^cosim_check_failures = 0$$' runs/logic/cosim_check.log

# The reset test and the loop bench each print their figures at their end, so
# a bench that stops early leaves a figure missing and the figures fail. The
# reset test's checks of band, code and state count with the loop bench's
# failures.
logic-bench: $(LOGIC_RTL) tests/logic/reset_tb.sv tests/logic/loop_tb.sv
	mkdir -p $(LOGIC_BUILD)
	rm -f $(LOGIC_BUILD)/reset.log $(LOGIC_BUILD)/loop.log
	iverilog -g2012 -o $(LOGIC_BUILD)/reset_tb.vvp -s reset_tb $(LOGIC_RTL) tests/logic/reset_tb.sv
	iverilog -g2012 -o $(LOGIC_BUILD)/loop_tb.vvp -s loop_tb $(LOGIC_RTL) tests/logic/loop_tb.sv
	timeout 600 vvp -n $(LOGIC_BUILD)/reset_tb.vvp > $(LOGIC_BUILD)/reset.log 2>&1 \
		|| { tail -n 20 $(LOGIC_BUILD)/reset.log >&2; exit 1; }
	timeout 600 vvp -n $(LOGIC_BUILD)/loop_tb.vvp > $(LOGIC_BUILD)/loop.log 2>&1 \
		|| { tail -n 20 $(LOGIC_BUILD)/loop.log >&2; exit 1; }
	grep -h -e '^FAIL' -e '^unknown after reset' $(LOGIC_BUILD)/reset.log $(LOGIC_BUILD)/loop.log >&2 || true
	@$(MAKE) -s --no-print-directory -f rtl/logic.mk logic-figures LOGIC_BUILD=$(LOGIC_BUILD)

logic-figures:
	@set -e; \
	figure() { \
		values=$$(sed -n "s/^$$1 = \([0-9][0-9]*\)$$/\1/p" "$$2" 2>/dev/null) || values=; \
		case "$$values" in \
			''|*[!0-9]*) echo "logic bench: no single figure $$1 in $$2" >&2; return 1;; \
		esac; \
		echo "$$values"; \
	}; \
	unknowns=$$(figure reset_unknowns $(LOGIC_BUILD)/reset.log); \
	reset_failures=$$(figure reset_failures $(LOGIC_BUILD)/reset.log); \
	failures=$$(figure bench_failures $(LOGIC_BUILD)/loop.log); \
	cases=$$(figure bench_cases $(LOGIC_BUILD)/loop.log); \
	echo "reset_unknowns = $$unknowns"; \
	echo "failures = $$((reset_failures + failures))"; \
	echo "cases = $$cases"
