CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: test unit signoff pending chain array layout layout_images plots pins mismatch records typical_model extraction_map clean

# unit tests, every configuration whole, then the open items
test: unit layout signoff pending

unit:
	python3 -m unittest discover -s tests

# every configuration simulates OP1 from, or checks, the drawn cell that make layout builds
signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the main job, the chain at the typical corner, with OP1 extracted from its layout
chain: layout
	signoff sim signoff/mamdera.toml chain --corner tt --samples 0

array: ip/ratio_array.spice

ip/ratio_array.spice: ip/ratio_array.py
	python3 ip/ratio_array.py

# the drawn cells, each drawn by layout/CELL.tcl into build/layout/ (CELL.gds and the .mag views)
PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS = build/layout/ratio_array.gds build/layout/ota_neutralized.gds build/layout/op1.gds \
	build/layout/ota.gds build/layout/ota_summer.gds build/layout/bias.gds build/layout/interlock.gds

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	rm -f $@
	$(MAGIC) $< </dev/null
	test -s $@

build/layout/ratio_array.gds: ip/ratio_array.spice layout/paint.tcl
build/layout/op1.gds: build/layout/ratio_array.gds build/layout/ota_neutralized.gds layout/paint.tcl
build/layout/ota_neutralized.gds: layout/paint.tcl
build/layout/ota.gds: layout/paint.tcl
build/layout/ota_summer.gds: layout/paint.tcl
build/layout/bias.gds: layout/paint.tcl
build/layout/interlock.gds: layout/paint.tcl

# the datasheet's pictures of the layouts
layout_images: layout
	LAYOUT_GDS=build/layout/ota_neutralized.gds LAYOUT_PNG=doc/ota_neutralized_layout.png klayout -zz -r doc/layout_image.py
	LAYOUT_GDS=build/layout/op1.gds LAYOUT_PNG=doc/op1_layout.png klayout -zz -r doc/layout_image.py

# the datasheet's curves at tt with OP1 extracted, needs matplotlib
plots: layout
	signoff extract signoff/op1.toml op1 --to build/plots
	python3 doc/plots.py build/plots

# every pin's levels and currents at the four corners with OP1 extracted, written to doc/pins.txt
pins: layout
	signoff extract signoff/op1.toml op1 --to build/pins
	python3 benches/pins.py build/pins

# longer than CI allows, results recorded in doc/datasheet.rst
mismatch: layout
	signoff sim signoff/mamdera.toml trim cmrr neutral --samples 100 -j 8 --out build/mismatch

# The model's records, longer than CI allows, recorded in doc/datasheet.rst. The model bench
# runs at the trim bench's corners, the array's spread comes from 100 mismatch samples at tt,
# and the trim yield draws 10000 times at each corner. The two plots need matplotlib.
RECORDS = build/records
RECORD_CORNERS = tt ss_cold ff_cold
RECORD_JOBS ?= 8
records: layout
	rm -rf $(RECORDS)
	signoff sim signoff/mamdera.toml model --corner tt,ss_cold,ff_cold -j 3 --out $(RECORDS)/model
	signoff sim signoff/review.toml model_spread --corner tt --samples 100 -j $(RECORD_JOBS) --out $(RECORDS)/spread
	( echo "# written by make records: python3 -m mamdera.records fit, model and transistors at tt"; \
	  python3 -m mamdera.records fit $(RECORDS)/model/spec/model/tt/model_parameters.txt \
	    $(RECORDS)/model/spec/model/tt/transistor_points.txt --tables $(RECORDS) ) > doc/model_fit_tt.txt
	echo "# written by make records: python3 -m mamdera.records yield, 10000 model draws a corner" > doc/trim_yield.txt
	for corner in $(RECORD_CORNERS); do \
	  echo "corner = $$corner" >> doc/trim_yield.txt; \
	  python3 -m mamdera.records yield $(RECORDS)/model/spec/model/$$corner/model_parameters.txt \
	    $(RECORDS)/spread/spec/model_spread/tt_sample_*/block_spread.txt --table $(RECORDS)/trim_yield_$$corner.txt \
	    >> doc/trim_yield.txt || exit 1; \
	done
	python3 doc/record_plots.py $(RECORDS)

# The typical model that the extraction procedure uses on every die: the model bench at tt at
# 0, 27 and 70 C, written to mamdera/typical/. Run it again whenever a block changes.
TYPICAL = build/typical
TYPICAL_TEMPS = 0 27 70
typical_model: layout
	rm -rf $(TYPICAL)
	signoff sim signoff/mamdera.toml model --corner tt --samples 0 --at temp=0,27,70 -j 3 --out $(TYPICAL)
	for temp in $(TYPICAL_TEMPS); do \
	  ( echo "# written by make typical_model: benches/model.py at tt and $$temp C, OP1 extracted"; \
	    grep -v '^#' $(TYPICAL)/spec/model/tt_temp_$$temp.0/model_parameters.txt ) > mamdera/typical/model_tt_$${temp}c.txt || exit 1; \
	done

# the extraction bench at the four corners and the datasheet's accuracy map, needs matplotlib
extraction_map: layout
	signoff sim signoff/review.toml extraction --corner tt,ss_cold,ss_hot,ff_cold -j 4 --out build/extraction
	python3 doc/extraction_plot.py build/extraction/spec/extraction

clean:
	rm -rf build
