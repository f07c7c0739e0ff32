# Chutile build and test

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

# Sign-off configurations
CONFIGS = signoff/sar_frontend.toml

# Latch design benches
CORNERS = tt ss_hot ff_cold
SAMPLES = 40

.PHONY: all build test unit signoff latch-benches comparator-benches cdac-benches noise-long offset-benches settling benchmark clean

all: build

# Install the Python packages that the library and its tests import, again when pyproject.toml changes
build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -e .
	@mkdir -p build
	@touch $@

# Build every layout and netlist into build/, again when a source of the library changes
SOURCES := $(shell find chutile -name '*.py')

build: build/.built

build/.built: build/.installed $(SOURCES)
	$(PYTHON) -m chutile.build --out build
	@touch $@

# Run the unit tests, then every sign-off configuration whole
test: unit signoff

unit: build/.installed
	$(PYTHON) -m pytest -v tests

signoff: build
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

# Run the latch's offset over mismatch and its decision time at every corner
latch-benches: build
	@for corner in $(CORNERS); do \
		signoff sim signoff/sar_frontend.toml latch_decision --corner $$corner || exit $$?; \
		signoff sim signoff/sar_frontend.toml latch_offset --corner $$corner --samples $(SAMPLES) || exit $$?; \
	done

# Run the comparator's decision and gain benches at every corner, on the extracted comparator
comparator-benches: build
	signoff sim signoff/sar_frontend.toml decision comparator_gain --corner tt,ss_hot,ff_cold

# Run the comparator's noise bench long enough for sigma to 3 % at every corner, seven ngspice runs at once.
# The short form in `signoff run` makes 100 decisions a level.
NOISE_LONG_DECISIONS = 430
NOISE_LONG_JOBS = 7

noise-long: build
	NOISE_DECISIONS=$(NOISE_LONG_DECISIONS) NOISE_JOBS=$(NOISE_LONG_JOBS) \
		signoff sim signoff/sar_frontend.toml noise --corner tt,ss_hot,ff_cold -j 1

# Run the comparator's offset over 40 mismatch samples at every corner
offset-benches: build
	signoff sim signoff/sar_frontend.toml offset --corner tt,ss_hot,ff_cold --samples $(SAMPLES)

# Run the array's DNL bench at every corner, on the extracted array
cdac-benches: build
	signoff sim signoff/sar_frontend.toml cdac_dnl --corner tt,ss_hot,ff_cold

# Run the switch bank's settling bench at the three corners and at slow process, 1.62 V and -40 C, four runs of
# one thread side by side, each set in its own folder since signoff sim empties its folder first
settling: build
	@signoff sim signoff/sar_frontend.toml settling --corner tt,ss_hot,ff_cold -j 3 \
		--out build/signoff/settling_corners > build/settling_corners.log 2>&1 & corners=$$!; \
	signoff sim signoff/sar_frontend.toml settling --corner ss_hot --at temp=-40 -j 1 \
		--out build/signoff/settling_cold > build/settling_cold.log 2>&1 & cold=$$!; \
	wait $$corners; first=$$?; wait $$cold; second=$$?; \
	cat build/settling_corners.log build/settling_cold.log; \
	test $$first -eq 0 && test $$second -eq 0

# Print the build time of each cell. Set BENCHMARK_SOURCE to another checkout to time its library the same way,
# and BENCHMARK_OUT to keep its views apart. Each build runs in its source's folder, since python -m puts the
# current folder first on the path.
BENCHMARK_CELLS = latch cdac comparator top_reset switch_bank
BENCHMARK_SOURCE = $(CURDIR)
BENCHMARK_OUT = build/benchmark

# The switch bank's slices, timed one by one and then all together in one interpreter
BENCHMARK_SLICES = selector_p6 selector_n6 selector_p5 selector_n5 selector_p4 selector_n4 selector_p3 selector_n3 \
	selector_p2 selector_n2 selector_p1 selector_n1 selector_p0 selector_n0 selector_dp selector_dn phase_m \
	phase_sl phase_pass

benchmark: build/.installed
	@for cell in $(BENCHMARK_CELLS) $(BENCHMARK_SLICES) "$(BENCHMARK_SLICES)"; do \
		start=$$(date +%s%N); \
		(cd $(BENCHMARK_SOURCE) && PYTHONPATH=$(BENCHMARK_SOURCE) $(PYTHON) -m chutile.build --out $(abspath $(BENCHMARK_OUT)) $$cell >/dev/null) || exit $$?; \
		elapsed=$$(( ($$(date +%s%N) - start) / 1000000 )); \
		case "$$cell" in *" "*) name="all $$(echo $$cell | wc -w) slices";; *) name=$$cell;; esac; \
		printf '%s: %d.%03d s\n' "$$name" $$((elapsed / 1000)) $$((elapsed % 1000)); \
	done

clean:
	rm -rf build spec
