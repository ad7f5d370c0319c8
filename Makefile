# Caurix 79 GHz LNA

CONFIG := signoff/caurix.toml
# the mixer-ready variant, differential output
DIFF_CONFIG := signoff/caurix_diff.toml
# the drawn gain stage's own row
STAGE_CONFIG := signoff/stage.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# longest first, so that the parallel runs end together
BENCHES := function power model startup wakeup standby stability stage noise sparam
# the variant's benches, named diff_BENCH in the table
DIFF_BENCHES := diff_function diff_power diff_model diff_startup diff_wakeup diff_standby diff_stability diff_noise diff_sparam
# the benches with mismatch rows
SAMPLE_BENCHES := function power stability sparam
MODEL := build/model/caurix_stage.osdi
JOBS ?= 8

.PHONY: all benches samples table test tests signoff layout model compression stage1_match crossings stage_sweep shift spread plots touchstone balun_sweep clean

all: benches

# The old results of a bench go first, so that a run that fails early can't
# leave them in the table. The summary line comes last, from the same results.
benches: layout model | build
	@tclsh scripts/table.tcl
	@printf '%s\n' $(BENCHES) $(DIFF_BENCHES) | xargs -P $(JOBS) -I{} sh -c \
	  'config=$(CONFIG); bench={}; [ {} = stage ] && config=$(STAGE_CONFIG); \
	   case {} in diff_*) config=$(DIFF_CONFIG); bench=$${bench#diff_};; esac; \
	   rm -rf build/signoff/caurix.sim.{}; \
	   signoff sim -j 1 $$config $$bench --corner typical --samples 0 --out build/signoff/caurix.sim.{} > build/sim_{}.log 2>&1; \
	   tclsh scripts/table.tcl -bare {}'; \
	status=$$?; tclsh scripts/table.tcl -summary $(BENCHES) $(DIFF_BENCHES) || status=1; exit $$status

samples: layout model | build
	@tclsh scripts/table.tcl
	@status=0; for bench in $(SAMPLE_BENCHES); do \
	  rm -rf build/signoff/caurix.sim.$$bench; \
	  signoff sim -j $(JOBS) $(CONFIG) $$bench --corner typical > build/sim_$$bench.log 2>&1; \
	  tclsh scripts/table.tcl -bare $$bench || status=1; \
	done; exit $$status

table:
	@tclsh scripts/table.tcl $(BENCHES) $(DIFF_BENCHES)

build:
	@mkdir -p build

# The pending list is printed after a failed sign-off run too, and the
# failure is kept.
test: tests
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

tests: model
	tclsh tests/run.tcl
	tclsh tests/model.tcl

# Magic exits 0 after a script error, so the GDS written last is the proof of a run.
layout: | build
	@rm -f build/layout/caurix_core.gds build/layout/caurix_stage.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout.log 2>&1
	@test -s build/layout/caurix_core.gds || { tail -20 build/layout.log; echo "layout failed, see build/layout.log"; exit 1; }
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/stage.tcl < /dev/null > build/layout_stage.log 2>&1
	@test -s build/layout/caurix_stage.gds || { tail -20 build/layout_stage.log; echo "layout failed, see build/layout_stage.log"; exit 1; }

signoff: layout model
	signoff run $(CONFIG)
	signoff run $(DIFF_CONFIG)
	signoff run signoff/core.toml
	signoff run $(STAGE_CONFIG)

model: $(MODEL)

$(MODEL): model/caurix_stage.va | build
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; rm -f $@; exit 1; }

# both variants' transistors at every corner, driven at the model's IP1dB
compression: layout model
	tclsh model/compression.tcl

stage1_match:
	tclsh scripts/run_deck.tcl benches/stage1_match.sp typical
	tclsh scripts/run_deck.tcl benches/stage1_match.sp slow

# the crossings that the locked corners leave out, once each, outside CI
crossings: | build
	tclsh scripts/crossings.tcl $(JOBS)

# S11, NF, gain, K and mu with one stage's current 20% off nominal, both variants
stage_sweep: layout
	tclsh scripts/stage_sweep.tcl

# nominal figures on the schematic and the extracted core, every corner
shift: layout
	tclsh scripts/shift.tcl

# stage currents and PTAT voltage over 20 samples, every corner
spread: layout
	tclsh scripts/spread.tcl

# doc/plots from the benches and the drawn core
plots: layout
	tclsh scripts/plots.tcl

# the differential variant with k and the transformer's capacitances moved, typical and fast_slow_rc
balun_sweep: layout
	tclsh scripts/balun_sweep.tcl

# build/touchstone/caurix_CORNER.s2p and caurix_diff_CORNER.s3p, every corner or CORNERS
touchstone: layout
	tclsh scripts/touchstone.tcl $(CORNERS)

clean:
	rm -rf build
