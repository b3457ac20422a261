# Eismark build targets

BUILD := build
PYTHON := python3
JOBS := 6

GENERATED := cells/array.spice cells/array_wires.spice cells/rowdec.spice $(patsubst %,benches/%.sp,ramps sweep tempflips remanence readwrite readpower leakage macro parked parkedread)

.PHONY: all rtl layout generated check-generated check test logic flow fingerprint sweep signoff clean

all: rtl generated layout

rtl: $(BUILD)/eismark_seq.vvp $(BUILD)/eismark_bench.vvp

$(BUILD)/eismark_seq.vvp: rtl/eismark_seq.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ rtl/eismark_seq.sv

# the whole-macro bench's image: the sequencer beside the bench tester, which
# benches/gen/decks.py types out
BENCH_SOURCES := rtl/eismark_seq.sv benches/tester/eismark_tester.sv benches/tester/eismark_bench_top.sv
$(BUILD)/eismark_bench.vvp: $(BENCH_SOURCES)
	mkdir -p $(BUILD)
	iverilog -g2012 -s eismark_bench_top -o $@ $(BENCH_SOURCES)

# The array's GDS, written by its script at build time and never committed
layout: $(BUILD)/gds/array.gds

$(BUILD)/gds/array.gds: layout/array_gds.py cells/gen/array.py
	mkdir -p $(BUILD)/gds
	$(PYTHON) layout/array_gds.py $@

# Typed-out netlists and decks are committed; this rewrites them from their scripts.
generated:
	$(PYTHON) cells/gen/array.py cells
	$(PYTHON) cells/gen/rowdec.py cells/rowdec.spice
	$(PYTHON) benches/gen/decks.py
	$(PYTHON) benches/post/cellnoise_deck.py
	$(PYTHON) tools/ctrl_phase.py
	$(PYTHON) tools/read_split.py
	$(PYTHON) tools/read_path.py
	$(PYTHON) tools/read_path.py drawn
	$(PYTHON) tools/readpower_kit.py

# The committed typed-out files must be what their scripts write now.
check-generated:
	rm -rf $(BUILD)/regen && mkdir -p $(BUILD)/regen/cells $(BUILD)/regen/benches
	$(PYTHON) cells/gen/array.py $(BUILD)/regen/cells
	$(PYTHON) cells/gen/rowdec.py $(BUILD)/regen/cells/rowdec.spice
	$(PYTHON) benches/gen/decks.py $(BUILD)/regen/benches
	diff -q $(BUILD)/regen/cells/array.spice cells/array.spice
	diff -q $(BUILD)/regen/cells/array_wires.spice cells/array_wires.spice
	diff -q $(BUILD)/regen/cells/rowdec.spice cells/rowdec.spice
	for deck in ramps sweep tempflips remanence readwrite readpower leakage macro parked parkedread; do \
	    diff -q $(BUILD)/regen/benches/$$deck.sp benches/$$deck.sp || exit 1; done
	diff -q $(BUILD)/regen/benches/tester/eismark_tester.sv benches/tester/eismark_tester.sv
	$(PYTHON) -c "import sys; sys.path.insert(0, 'benches/post'); import cellnoise_deck; sys.stdout.write(cellnoise_deck.deck())" > $(BUILD)/regen/benches/cellnoise.sp
	diff -q $(BUILD)/regen/benches/cellnoise.sp benches/cellnoise.sp
	$(PYTHON) tools/ctrl_phase.py $(BUILD)/regen/ctrl_phase.sp
	diff -q $(BUILD)/regen/ctrl_phase.sp tools/ctrl_phase.sp
	$(PYTHON) tools/read_split.py $(BUILD)/regen/read_split.sp
	diff -q $(BUILD)/regen/read_split.sp tools/read_split.sp
	$(PYTHON) tools/read_path.py $(BUILD)/regen/read_path.sp
	diff -q $(BUILD)/regen/read_path.sp tools/read_path.sp
	$(PYTHON) tools/read_path.py drawn $(BUILD)/regen/read_path_drawn.sp
	diff -q $(BUILD)/regen/read_path_drawn.sp tools/read_path_drawn.sp
	$(PYTHON) tools/readpower_kit.py $(BUILD)/regen/readpower_kit.sp
	diff -q $(BUILD)/regen/readpower_kit.sp tools/readpower_kit.sp

test:
	$(PYTHON) -m pytest -q

check: rtl check-generated test
	signoff validate signoff/eismark.toml
	signoff validate signoff/array.toml
	signoff validate signoff/readpath.toml

logic: rtl
	$(PYTHON) benches/logic/run_logic.py

flow:
	$(PYTHON) flow/run_flow.py

# One fixed-seed die at typical: its 256-bit response and ones fraction.
# signoff draws mismatch for two samples at least; sample 1 is the die shown.
fingerprint: rtl
	signoff sim signoff/eismark.toml macro --corner tt --samples 2
	@cat $(BUILD)/signoff/eismark.sim.macro/spec/macro/tt_sample_1/response.txt

# One fixed-seed die at tt, ss_cold and ff_hot on board ramps of 100 ns to 10 us, written to
# doc/ramp-sweep.md. It took 45 to 50 minutes on three cores in its two runs (six simulations, 117 to 140
# CPU-minutes), so CI leaves it out.
# signoff draws mismatch for two samples at least; sample 1 is the die reported.
SWEEP_COMMAND := signoff sim signoff/eismark.toml sweep --corner tt,ss_cold,ff_hot --samples 2 -j 3 --out $(BUILD)/sweep

# The report runs after a failed simulation too, so that the page records the failure.
sweep:
	@status=0; $(SWEEP_COMMAND) || status=$$?; \
	$(PYTHON) tools/sweep_report.py $(BUILD)/sweep doc/ramp-sweep.md --status $$status --command "$(SWEEP_COMMAND)"

signoff: all
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

clean:
	rm -rf $(BUILD)/eismark_seq.vvp $(BUILD)/eismark_bench.vvp $(BUILD)/logic $(BUILD)/flow $(BUILD)/regen
