.PHONY: build rtl test loop calibrate dc_transfer clean

CORNER ?= tt

build: rtl

rtl: build/rtl/ratchet_logic.vvp

build/rtl/ratchet_logic.vvp: rtl/ratchet_logic.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

loop: rtl
	signoff sim benches/converter.toml loop --corner tt --out build/loop

calibrate: rtl
	signoff sim benches/converter.toml calibrate --corner $(CORNER) --out build/calibrate-$(CORNER)

dc_transfer: rtl
	signoff sim benches/converter.toml dc_transfer --corner $(CORNER) --out build/dc_transfer-$(CORNER)

test: rtl
	python3 -m pytest -q tests
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config; \
	done

clean:
	rm -rf build
