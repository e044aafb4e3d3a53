CONFIG := signoff/rcs_sram16x16.toml
PYTHON ?= python3
# One whole-macro run holds MACRO_RUN_MB, so the macro's configuration takes as many jobs as the memory
# holds, leaving RESERVE_MB, and the other configurations run beside it on the cores that are left.
MACRO_RUN_MB ?= 4000
RESERVE_MB ?= 2000
CORES := $(shell nproc)
MEMORY_MB := $(shell awk '/^MemTotal/ {print int($$2 / 1024)}' /proc/meminfo)
JOBS ?= $(shell n=$$(( ($(MEMORY_MB) - $(RESERVE_MB)) / $(MACRO_RUN_MB) )); \
	[ $$n -gt $(CORES) ] && n=$(CORES); [ $$n -lt 1 ] && n=1; echo $$n)
SIDE_JOBS ?= $(shell n=$$(( $(CORES) - $(JOBS) )); [ $$n -lt 1 ] && n=1; echo $$n)
GENERATED := cells/row_decoder.spice macro/decoder_row.spice macro/rcs_column.spice macro/rcs_sram16x16.spice \
	benches/function.sp benches/patterns.sp benches/supply.sp benches/write_2ns.sp \
	benches/read_disturb.sp benches/read_access.sp benches/read_window.sp benches/edges.sp benches/traffic_column.spice benches/strike.sp \
	benches/cell_strike.sp

.PHONY: all netlists test sim bist check clean

all: netlists

netlists:
	$(PYTHON) scripts/gen_row_decoder.py
	$(PYTHON) scripts/gen_macro.py
	$(PYTHON) scripts/gen_benches.py
	$(PYTHON) scripts/strike.py decks

test: netlists
	$(PYTHON) -m unittest discover -s tests -v

sim: netlists
	signoff sim $(CONFIG) function --corner tt --samples 0
	grep -E "^cycle|^errors" build/signoff/rcs_sram16x16.sim.function/spec/function/tt/run.log

bist:
	$(PYTHON) scripts/bist_bench.py

check:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory netlists && \
	git diff --exit-code -- $(GENERATED) && \
	$(MAKE) --no-print-directory test && \
	$(MAKE) --no-print-directory layout && \
	echo "pending rows (signoff/pending):" && cat signoff/pending && \
	echo "jobs: $(JOBS) for $(CONFIG), $(SIDE_JOBS) for each other configuration beside it" && \
	mkdir -p build/check || exit 1; \
	status=0; runs="build/signoff/$$(basename $(CONFIG) .toml)"; side=""; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml|$(CONFIG)) continue;; esac; \
		name=$$(basename $$config .toml); \
		signoff run -j $(SIDE_JOBS) $$config >build/check/$$name.log 2>&1 & side="$$side $$!:$$name"; \
		runs="$$runs build/signoff/$$name"; \
	done; \
	signoff run -j $(JOBS) $(CONFIG) || status=1; \
	for job in $$side; do \
		wait $${job%%:*} || status=1; \
		echo "signoff run of $${job#*:} (build/check/$${job#*:}.log):"; cat build/check/$${job#*:}.log; \
	done; \
	$(PYTHON) scripts/ngspice_time.py $$runs || status=1; \
	echo "make check wall time: $$(( $$(date +%s) - start )) s (budget 3600 s on eight cores)"; \
	exit $$status

clean:
	rm -rf build

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/gds/rcs_bitcell.gds build/gds/rcs_bitcell_array.gds
BITCELL_LOAD := build/load/rcs_bitcell_load.spice

.PHONY: layout
layout: $(LAYOUT_GDS) $(BITCELL_LOAD)

$(LAYOUT_GDS) &: layout/rcs_bitcell.tcl
	rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rcs_bitcell.tcl </dev/null
	test -s build/gds/rcs_bitcell.gds && test -s build/gds/rcs_bitcell_array.gds

# the idle cells of the write_2ns and read_disturb columns, from the drawn cell
$(BITCELL_LOAD): build/gds/rcs_bitcell.gds scripts/bitcell_load.py
	$(PYTHON) scripts/bitcell_load.py build/gds/rcs_bitcell.gds $(MAGICRC) $@
