CONFIG := signoff/rcs_sram16x16.toml
PYTHON ?= python3
# a whole-macro run holds about 3.5 GB, so at most five run at once on 24 GB
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 5 ] && n=5; echo $$n)
GENERATED := cells/row_decoder.spice macro/rcs_column.spice macro/rcs_sram16x16.spice \
	benches/function.sp benches/patterns.sp benches/supply.sp benches/write_2ns.sp \
	benches/read_disturb.sp benches/read_access.sp benches/edges.sp

.PHONY: all netlists test sim check clean

all: netlists

netlists:
	$(PYTHON) scripts/gen_row_decoder.py
	$(PYTHON) scripts/gen_macro.py
	$(PYTHON) scripts/gen_benches.py

test: netlists
	$(PYTHON) -m unittest discover -s tests -v

sim: netlists
	signoff sim $(CONFIG) function --corner tt --samples 0
	grep -E "^cycle|^errors" build/signoff/rcs_sram16x16.sim.function/spec/function/tt/run.log

check:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory netlists && \
	git diff --exit-code -- $(GENERATED) && \
	$(MAKE) --no-print-directory test && \
	echo "pending rows (signoff/pending):" && cat signoff/pending && \
	status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run -j $(JOBS) $$config || status=1; \
	done; \
	echo "make check wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

clean:
	rm -rf build
