.PHONY: build rtl test loop calibrate calibrate_phase dc_transfer crossed clean

CORNER ?= tt
CROSSED := ss_cold_fastpass,ff_hot_lowv,ff_hot_slowpass
VLNGGEN := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen

build: rtl

rtl: build/rtl/ratchet_cosim.so

# vlnggen names the library after its first .v argument and builds in the current folder
build/rtl/ratchet_cosim.so: rtl/ratchet_cosim.v rtl/ratchet_logic.sv
	rm -rf build/rtl
	mkdir -p build/rtl
	cd build/rtl && ngspice -b $(VLNGGEN) ../../rtl/ratchet_cosim.v ../../rtl/ratchet_logic.sv > vlnggen.log 2>&1
	test -f $@ || { cat build/rtl/vlnggen.log; exit 1; }

loop: rtl
	signoff sim signoff/adc.toml loop --corner tt --out build/loop

calibrate: rtl
	signoff sim signoff/adc.toml calibrate --corner $(CORNER) --out build/calibrate-$(CORNER)

# the second start phase of calibration at tt
calibrate_phase: rtl
	RATCHET_START_PHASES=0.37 signoff sim signoff/adc.toml calibrate --corner tt --out build/calibrate_phase

dc_transfer: rtl
	signoff sim signoff/adc.toml dc_transfer --corner $(CORNER) --out build/dc_transfer-$(CORNER)

# each block's shortest benches once at the crossings of the specification's ranges
crossed: rtl
	signoff sim benches/crossed.toml gm_dc gm_hd3 gm_noise gm_loop trim cco_sweep cco_input dac_charge rings startup \
	  --corner $(CROSSED) --samples 0 --out build/crossed

test: rtl
	python3 -m pytest -q tests
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config; \
	done

clean:
	rm -rf build
