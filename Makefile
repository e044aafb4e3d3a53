CONFIG := signoff/rcs_sram16x16.toml
PYTHON ?= python3
# a whole-macro run holds about 3.5 GB, so at most five run at once on 24 GB
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 5 ] && n=5; echo $$n)
GENERATED := cells/row_decoder.spice macro/decoder_row.spice macro/rcs_column.spice macro/rcs_sram16x16.spice \
	benches/function.sp benches/patterns.sp benches/supply.sp benches/write_2ns.sp \
	benches/read_disturb.sp benches/read_access.sp benches/read_window.sp benches/edges.sp benches/traffic_held.spice benches/strike.sp \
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
	status=0; runs=""; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run -j $(JOBS) $$config || status=1; \
		runs="$$runs build/signoff/$$(basename $$config .toml)"; \
	done; \
	$(PYTHON) scripts/ngspice_time.py $$runs || status=1; \
	echo "make check wall time: $$(( $$(date +%s) - start )) s"; \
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
