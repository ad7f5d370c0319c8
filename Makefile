# Caurix 79 GHz LNA

CONFIG := signoff/caurix.toml
BENCHES := sparam noise stability power standby wakeup startup function
JOBS ?= 8

.PHONY: all benches table test tests signoff stage1_match crossings clean

all: table

benches:
	@printf '%s\n' $(BENCHES) | xargs -P $(JOBS) -I{} sh -c \
	  'signoff sim $(CONFIG) {} --corner typical > build/sim_{}.log 2>&1 || echo "bench {} failed, see build/sim_{}.log"'

table: | build
	@$(MAKE) --no-print-directory benches
	@tclsh scripts/table.tcl $(BENCHES)

build:
	@mkdir -p build

test: tests signoff
	@echo "signoff/pending:"
	@cat signoff/pending

tests:
	tclsh tests/run.tcl

signoff:
	signoff run $(CONFIG)

stage1_match:
	tclsh scripts/run_deck.tcl benches/stage1_match.sp typical
	tclsh scripts/run_deck.tcl benches/stage1_match.sp slow

clean:
	rm -rf build
