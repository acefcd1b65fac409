# AMRET build

PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = amret_tgate_s amret_tgate_a amret_tgate_n amret_tgate_u amret_guard_p amret_guard_n \
	amret_capcc_opamp amret_capcc_pair amret_pair_a1 amret_mirror_n amret_mirror_p amret_row_a2 \
	amret_gain_core amret_clockgen
LIBRARY = lib/amret/amret.tcl lib/amret/capcc.tcl lib/amret/row.tcl lib/amret/cellrow.tcl lib/amret/pkgIndex.tcl layout/common.tcl

.PHONY: all cells sizing test check check-layout studies clean $(CELLS)

# Size first, then draw what the sizes changed
all: sizing
	@$(MAKE) --no-print-directory cells

cells: $(CELLS)

$(CELLS): %: build/gds/%.gds

# Run the sizing script, which rewrites sizing/sizes.tcl only when it changes
sizing:
	tclsh sizing/size.tcl

# Draw each cell in Magic and write its GDS
build/gds/%.gds: layout/%.tcl $(LIBRARY) sizing/sizes.tcl
	@mkdir -p build/log
	$(MAGIC) $< > build/log/$*.log 2>&1 || { tail -n 20 build/log/$*.log; exit 1; }
	@grep -E '^$*: ' build/log/$*.log

check: cells
	tclsh tests/run.tcl

# Check guard rings, dummy rings and dummy switches in the built layouts
check-layout: cells
	AMRET_LAYOUTS="$(CELLS:%=build/gds/%.gds)" $(MAGIC) check/layout.tcl

# Run the own tests and the layout check, then the sign-off, and print what is still open
test: all
	@status=0; \
	tclsh tests/run.tcl || status=1; \
	$(MAKE) --no-print-directory check-layout || status=1; \
	signoff run signoff/amret.toml || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Run the studies outside CI, and keep what each prints in build/studies
#
# Each run's output goes to a file first, because a pipe would hide a
# failed run from make.
STUDIES = s5_pump:all input_network:all network_orders:all network_levers:all network_phases:all network_s7:all network_buffer:all \
	network_breakdown:tt network_breakdown:ff network_one_edge:ff network_check:tt network_step:tt \
	network_ideal:all network_clocked:all network_clocked_loose:ff
studies: all
	@mkdir -p build/studies
	@for study in $(STUDIES); do \
		bench=$${study%%:*}; corner=$${study##*:}; \
		output=build/studies/$$bench.$$corner.txt; \
		echo "== $$bench, corners: $$corner"; \
		if [ $$corner = all ]; then set -- ; else set -- --corner $$corner; fi; \
		signoff sim signoff/studies.toml $$bench "$$@" > $$output 2>&1; status=$$?; \
		cat $$output; \
		[ $$status -eq 0 ] || exit 1; \
	done

clean:
	rm -rf build
