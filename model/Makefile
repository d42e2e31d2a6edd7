# una-sram: the real-number SystemVerilog model and its benches (Icarus Verilog). Paths are
# relative to this directory: run as `make -C model check` from the project root. Logs and
# compiled benches go to build/model/ of the project.
#
#   check   tb_una_sram (pattern, figures) and tb_timing (the input timing check)
#   march   tb_march: March C- with address-unique data       -> build/model/march.log
#   random  tb_random: 100000 random cycles, fixed seed        -> build/model/random.log
#   parse   the design modules through yosys read_slang (delays ignored; see una_sram_model.sv)
#
# PARAMS sets the model's parameters of the bench run, e.g.
#   make -C model check PARAMS='I_READ_NA=12.5 T_WL_NS=410'
# each NAME=VALUE becomes `-P <bench>.NAME=VALUE`; the defaults are placeholders.

IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
PARAMS   ?=

BUILD := ../build/model
MODEL := una_sram_model.sv una_model_array.sv una_model_check.sv una_model_read.sv \
         una_model_write.sv

.PHONY: check march random parse clean

# $(call bench,TOP,LOG,PARAMS): compile TOP with the model, run it, keep its output in LOG and
# print it; fails if vvp fails.
define bench
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -s $(1) $(foreach p,$(3),-P $(1).$(p)) -o $(BUILD)/$(1).vvp $(1).sv $(MODEL)
	$(VVP) -n $(BUILD)/$(1).vvp > $(BUILD)/$(2) 2>&1; status=$$?; cat $(BUILD)/$(2); exit $$status
endef

# $(call figure,LOG,REGEX): the log must hold a line matching REGEX.
define figure
	@grep -Eq '$(2)' $(BUILD)/$(1) || { echo "model: no line '$(2)' in $(BUILD)/$(1)" >&2; exit 1; }
endef

NUMBER := [-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?

check:
	$(call bench,tb_una_sram,check.log,$(PARAMS))
	$(call figure,check.log,^model_read_access_us = $(NUMBER)$$)
	$(call figure,check.log,^model_write_time_us = $(NUMBER)$$)
	$(call figure,check.log,^model_bit_errors = 0$$)
	$(call bench,tb_timing,timing.log,)
	$(call figure,timing.log,^timing_cases_failed = 0$$)

march:
	$(call bench,tb_march,march.log,$(PARAMS))
	$(call figure,march.log,^march_bit_errors = 0$$)

random:
	$(call bench,tb_random,random.log,$(PARAMS))
	$(call figure,random.log,^random_bit_errors = 0$$)

parse:
	@mkdir -p $(BUILD)
	$(YOSYS) -q -l $(BUILD)/parse.log -p 'read_slang --ignore-timing $(MODEL); hierarchy -check -top una_sram_model'

clean:
	rm -rf $(BUILD)
