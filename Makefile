PYTHON ?= python3
CONFIG = signoff/hokwakeosc.toml
VVP = build/rtl/hko_wake.vvp

.PHONY: check sim lint test rtl npn clean

check: lint test rtl
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

sim:
	signoff sim $(CONFIG) osc --corner tt --samples 0 > /dev/null
	grep -E '^(freq_mhz|duty_pct|idd_ua) =' build/signoff/hokwakeosc.sim.osc/spec/osc/tt/run.log

lint:
	$(PYTHON) -m hokwakeosc.lint cells/*.spice benches/*.spice

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

$(VVP): rtl/hko_wake.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: $(VVP)
	iverilog -g2012 -o build/rtl/tb_hko_wake.vvp rtl/hko_wake.sv rtl/tb_hko_wake.sv
	vvp -n build/rtl/tb_hko_wake.vvp > build/rtl/tb_hko_wake.log; status=$$?; \
	  tail -5 build/rtl/tb_hko_wake.log; test $$status -eq 0
	grep -q '^failures = 0$$' build/rtl/tb_hko_wake.log
	grep -q '^unknown = 0$$' build/rtl/tb_hko_wake.log

npn:
	$(PYTHON) scripts/npn_standin.py

clean:
	rm -rf build
