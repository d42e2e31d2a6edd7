# una-sram: the macro's jobs. Simulations run through signoff (the project's sign-off tool), which
# supplies the kit's models, the corner and the leaf blocks; see README.md.
CONFIG  := signoff/una_sram.toml
CORNER  ?= tt
VDD     ?=
TEMP    ?=
SAMPLES ?= 40
PYTHON  ?= python3

AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: sim butterfly compare-6t trim column model model-check model-march model-random test pytest signoff decks

include layout/column.mk

## make sim: the whole macro writes a checkerboard and its inverse to every word, reads them back
## twice, and prints bit errors and access times (CORNER, VDD, TEMP change the point).
sim: column-layout
	signoff sim $(CONFIG) pattern --corner $(CORNER) $(AT)

## make butterfly: hold and read butterfly curves over mismatch seeds, and doc/butterfly.png.
butterfly: column-layout
	signoff sim $(CONFIG) butterfly --corner $(CORNER) --samples $(SAMPLES) $(AT)
	$(PYTHON) -m una plot-butterfly --out doc/butterfly.png build/signoff/una_sram.sim.butterfly/spec/butterfly

## make compare-6t: una_bitcell against a standard 6T cell of the same device sizes (benches/compare_6t.sp)
## at tt 27 C, sf 0 C and fs 70 C, 0.45 V, and doc/compare_6t.png from the tt run (doc/compare_6t.md).
CMP6T := build/signoff/compare6t
compare-6t:
	signoff sim $(CONFIG) compare6t --corner tt --at vdd=0.45 --at temp=27 --out $(CMP6T)_tt
	signoff sim $(CONFIG) compare6t --corner sf --at vdd=0.45 --at temp=0 --out $(CMP6T)_sf
	signoff sim $(CONFIG) compare6t --corner fs --at vdd=0.45 --at temp=70 --out $(CMP6T)_fs
	$(PYTHON) -m una plot-compare-6t --out doc/compare_6t.png $(CMP6T)_tt/spec/compare6t/tt_temp_27.0_vdd_0.45 \
	  --title "una_bitcell against a standard 6T cell of the same sizes, tt 0.45 V 27 C (make compare-6t, $$(date -u +%F))"

## make trim: the code for each process at 27 C and 0.5 V, then held over supply and temperature.
trim: column-layout
	signoff sim $(CONFIG) trim --corner tt,ss,ff,sf,fs --at vdd=0.45,0.55 --at temp=0,70

## make decks: write the generated bench files again: the stimulus, start state and measure includes of
## the whole-macro decks (benches/*_stim.inc, *_ic.inc, *_meas.inc, macro_start_meas.inc,
## macro_save.inc) and the whole decks benches/column.sp and benches/standby.sp. Levels are {vdd}
## expressions (one file serves every point); tests/test_decks.py checks that the committed files are
## what this writes.
decks:
	$(PYTHON) -m una decks benches

## make column: the column drawn in Magic (layout/una_column.tcl), signoff's DRC, LVS and extraction
## of it (signoff/una_column.toml), its picture, then the pattern on the macro built of the extracted
## column (CORNER, VDD, TEMP change the point).
column: column-check column-png
	signoff sim $(CONFIG) pattern --corner $(CORNER) $(AT)

## make model: the real-number model's own benches (model/: the pattern with placeholder parameters,
## the timing checks), then the model bench at the point: block simulations give the model's parameters,
## the model runs in Icarus, the transistors' access bench beside it, and read_access_error_pct
## (CORNER, VDD, TEMP change the point).
model: model-check column-layout
	signoff sim $(CONFIG) model --corner $(CORNER) $(AT)

## make model-check: the model's self-checking benches (tb_una_sram with placeholder parameters, tb_timing).
model-check:
	$(MAKE) -C model check

## make model-march: March C- on the model over every word, address-unique data (build/model/march.log);
## make model-random: 100000 random read/write cycles on the model, fixed seed (build/model/random.log).
## MODEL_RUN=FOLDER takes the model's parameters from a model bench run's point folder (the block
## simulations of that point), e.g. build/signoff/una_sram.sim.model/spec/model/tt_temp_0_vdd_0.45.
MODEL_PARAMS = $(if $(MODEL_RUN),$(shell $(PYTHON) -m una model-params $(MODEL_RUN) || echo MODEL_RUN_FAILED))
model-march:
	@test "$(findstring MODEL_RUN_FAILED,$(MODEL_PARAMS))" = "" || { echo "make: no parameters from $(MODEL_RUN)" >&2; exit 1; }
	$(MAKE) -C model march PARAMS="$(MODEL_PARAMS)"

model-random:
	@test "$(findstring MODEL_RUN_FAILED,$(MODEL_PARAMS))" = "" || { echo "make: no parameters from $(MODEL_RUN)" >&2; exit 1; }
	$(MAKE) -C model random PARAMS="$(MODEL_PARAMS)"

## make test: the Python tests, the model's own benches, then the sign-off run; only SIGNOFF PASS is signed off.
test: pytest model-check signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The column's sign-off runs beside the macro's (its log is printed after), so that its runs fill the
# cores that the macro's last long runs leave idle; the target fails if either fails.
signoff: column-layout
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending
	@mkdir -p build
	signoff run signoff/una_column.toml > build/signoff_una_column.log 2>&1 & column=$$!; \
	signoff run $(CONFIG); macro=$$?; \
	wait $$column; column_status=$$?; \
	echo "== signoff run signoff/una_column.toml (run beside the macro's; exit $$column_status) =="; \
	cat build/signoff_una_column.log; \
	test $$macro -eq 0 && test $$column_status -eq 0
	@echo "== write_margin, mean - 4 sigma (the project's own check: signoff's statistics stop at 3 sigma) =="
	$(PYTHON) -m una sigma-check --values build/signoff/una_sram/spec/values.csv --row write_margin --k 4
