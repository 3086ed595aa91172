PYTHON ?= python3
CONFIG = signoff/hokwakeosc.toml
JOBS ?= 3
RANGE ?= hf
VVP = build/rtl/hko_wake.vvp

.PHONY: check sim lint test rtl flow npn trim-margin model-records crossings margins layout-gds layout layout-check lef layout-png datasheet clean

ANALOG_CONFIGS = hko_core hko_rtim hko_latch hokwakeosc_macro

check: layout lint test rtl
	for config in $(ANALOG_CONFIGS); do signoff run signoff/$$config.toml || exit 1; done
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

sim: layout
	signoff sim $(CONFIG) osc --corner tt --samples 0 > /dev/null
	grep -E '^(freq_mhz|duty_pct|idd_ua) =' build/signoff/hokwakeosc.sim.osc/spec/osc/tt/run.log

lint:
	$(PYTHON) -m hokwakeosc.lint cells/*.spice benches/*.spice --extracted build/layout/hko_core.extracted.spice build/layout/hokwakeosc.extracted.spice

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

flow:
	$(PYTHON) benches/flow.py

npn:
	$(PYTHON) scripts/npn_standin.py

trim-margin: layout
	$(PYTHON) scripts/trim_margin.py -j $(JOBS)

model-records: layout
	$(PYTHON) scripts/model_records.py -j $(JOBS)

crossings:
	$(PYTHON) scripts/crossings.py -j $(JOBS) --range $(RANGE)

margins:
	$(PYTHON) scripts/margins.py -j $(JOBS) --range $(RANGE)

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# the macro reads the three blocks' built views, so it comes last
LAYOUT_CELLS = hko_core hko_latch hko_rtim hokwakeosc

layout-gds:
	mkdir -p build/layout
	rm -f build/layout/hokwakeosc.lef
	for cell in $(LAYOUT_CELLS); do \
	  rm -f build/layout/$$cell.gds build/layout/$$cell.mag; \
	  $(MAGIC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; tail -1 build/layout/$$cell.log; \
	  test -s build/layout/$$cell.gds && test -s build/layout/$$cell.mag || exit 1; \
	done
	test -s build/layout/hokwakeosc.lef

# signoff extract checks the named file while extracted is set, so it runs with the key empty
layout: layout-gds
	rm -f build/layout/hko_core.extracted.spice build/layout/hokwakeosc.extracted.spice
	signoff extract signoff/hko_core.toml hko_core -D extracted= --to build/layout/extract --out build/layout/extract_run
	$(PYTHON) scripts/extract_core.py build/layout/extract/hko_core.spice build/layout/hko_core.extracted.spice --diodes 2
	signoff extract signoff/hokwakeosc_macro.toml hokwakeosc -D extracted= --to build/layout/extract --out build/layout/extract_run
	$(PYTHON) scripts/extract_core.py build/layout/extract/hokwakeosc.spice build/layout/hokwakeosc.extracted.spice \
	  --cell hokwakeosc --diodes 2
	$(MAKE) layout-check

# a cell passes the antenna check only on its own pass line, so a crash, a missing cell or
# a cell that Magic could not read leaves it failed
layout-check:
	$(MAGIC) scripts/check_dnw_tie.tcl < /dev/null 2>&1 | grep '^dnw tie' | tee build/layout/dnw_tie.log
	grep -q '^dnw tie: pass' build/layout/dnw_tie.log
	$(MAGIC) scripts/check_antenna.tcl < /dev/null 2>&1 | grep '^antenna:' | tee build/layout/antenna.log
	for cell in $(LAYOUT_CELLS); do grep -q "^antenna: $$cell pass," build/layout/antenna.log || exit 1; done

# lef/hokwakeosc.lef is a committed copy of the built abstract, which the rebuilt check of
# signoff/hokwakeosc_macro.toml compares with the build; copy it after a layout change
lef: layout-gds
	cp build/layout/hokwakeosc.lef lef/hokwakeosc.lef

layout-png:
	for cell in $(LAYOUT_CELLS); do \
	  $(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell.gds doc/$$cell.png || exit 1; \
	done

datasheet:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUN)

clean:
	rm -rf build
