BUILD ?= build/release
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)
CORNER ?= tt_025C_1v80
SAMPLE_CELLS ?= sky130_fd_sc_hd__dfrtp_1
EBBAGE = $(BUILD)/ebbage

PACKAGES = build-essential cmake ninja-build ccache libeigen3-dev libgtest-dev libgmock-dev \
	libtomlplusplus-dev libcli11-dev libfmt-dev libxxhash-dev nlohmann-json3-dev libpugixml-dev \
	gnuplot-nox rsync

# the base directory is always this copy's root, so that a copy of the project hits the same cache
export CCACHE_DIR ?= $(CURDIR)/build/ccache
export CCACHE_BASEDIR := $(CURDIR)
export OMP_NUM_THREADS = 1

.PHONY: all deps configure build test sense sample plain devices extract signoff clean

all: deps build sample

deps:
	@missing=$$(for p in $(PACKAGES); do dpkg-query -W -f='$${Status}\n' $$p 2>/dev/null | grep -q 'install ok installed' || echo $$p; done); \
	if [ -n "$$missing" ]; then \
		echo "installing $$missing"; \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $$missing; \
	fi

configure:
	cmake -S . -B $(BUILD) -G Ninja -DCMAKE_BUILD_TYPE=Release > /dev/null

build: configure
	cmake --build $(BUILD) -j $(JOBS)

test: build
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

extract:
	signoff extract signoff/hd_seq_rc.toml $(SAMPLE_CELLS)

sample: build extract
	$(EBBAGE) characterise --netlist extracted --corner $(CORNER) --jobs $(JOBS) $(addprefix --cell ,$(SAMPLE_CELLS))

sense: configure
	cmake --build $(BUILD) -j $(JOBS) --target measure_tests
	$(BUILD)/measure_tests --gtest_filter='Aged.*'

devices: configure
	cmake --build $(BUILD) -j $(JOBS) --target ebbage
	$(EBBAGE) devices --jobs $(JOBS) $(addprefix --cell ,$(SAMPLE_CELLS))

plain: build
	$(EBBAGE) characterise --netlist plain --corner $(CORNER) --jobs $(JOBS) $(addprefix --cell ,$(SAMPLE_CELLS))

signoff:
	signoff run signoff/hd_seq.toml
	signoff run signoff/hd_seq_rc.toml

clean:
	rm -rf build
