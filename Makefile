PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: run test unit signoff margins crossings rtl dco dco_bands tdc tdc_transfer tdc_window tdc_seeds model bandwidth_noise dco_noise_check logic reset flow flow_plot blocks div_conditions plots clean

run:
	$(PYTHON) -m benches.loop --plot doc/plots/lock_transient_{corner}.png

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p build
	@echo "pending (signoff/pending):"; cat signoff/pending
	signoff run signoff/adpll.toml | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -E '^SIGNOFF (PASS|OPEN)'

# the whole sign-off with the wire load on every local net doubled, against the last sign-off run
margins:
	mkdir -p build/margins
	test -f build/signoff/adpll/spec/values.csv || { echo "run make signoff first"; exit 1; }
	git describe --always --dirty > build/margins/commit
	$(PYTHON) -m benches.margins --wire-file build/margins/wire_load.spice
	signoff run signoff/adpll.toml -D run=adpll-wire2 -D wire_load=build/margins/wire_load.spice \
	  | tee build/margins/signoff.log; true
	$(PYTHON) -m benches.margins --base build/signoff/adpll --doubled build/signoff/adpll-wire2 \
	  --doubled-name "make margins on commit $$(cat build/margins/commit)" --report doc/margins.rst

# each block's shortest bench at the crossings of the specification's ranges, then the loop at the worst
crossings:
	mkdir -p build/crossings
	git describe --always --dirty > build/crossings/commit
	$(PYTHON) -m benches.crossings --blocks
	$(PYTHON) -m benches.crossings --loop
	$(PYTHON) -m benches.crossings --report doc/crossings.rst

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/ctrl.vvp rtl/*.sv

dco:
	$(PYTHON) -m benches.dco

dco_bands:
	for corner in tt ss_hot ff_cold; do \
	  SIGNOFF_CORNER=$$corner $(PYTHON) -m benches.dco --bands --map --temperature || exit 1; \
	done
	SIGNOFF_CORNER=ss_cold SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=-40 SIGNOFF_RSCALE=1.2 \
	  SIGNOFF_CSCALE=1.2 $(PYTHON) -m benches.dco --bands

tdc:
	$(PYTHON) -m benches.tdc

tdc_transfer:
	$(PYTHON) -m benches.tdc --transfer --plot doc/plots/tdc_transfer.png

tdc_window:
	$(PYTHON) -m benches.tdc --window

tdc_seeds:
	$(PYTHON) -m benches.tdc_seeds

model:
	$(PYTHON) -m benches.model

bandwidth_noise:
	for corner in tt ss_hot ff_cold; do \
	  SIGNOFF_CORNER=$$corner $(PYTHON) -m benches.model --noise-factors 1.78,3.16,5.62 \
	    --replay build/signoff/adpll/spec/model/$$corner/model/inputs.pickle || exit 1; \
	  SIGNOFF_CORNER=$$corner $(PYTHON) -m benches.model --noise-factors 1.78,3.16,5.62 --fixed-gains \
	    --replay build/signoff/adpll/spec/model/$$corner/model/inputs.pickle || exit 1; \
	done

dco_noise_check:
	SIGNOFF_CORNER=tt $(PYTHON) -m benches.dco_noise_check

logic:
	$(PYTHON) -m benches.logic

reset:
	$(PYTHON) -m benches.reset

# the logic through the stock OpenROAD flow on ASAP7, in build/flow
flow:
	$(PYTHON) -m benches.flow

flow_plot:
	test -f build/flow/results/asap7/ctrl/base/6_final.gds || $(PYTHON) flow/run.py
	$${PYTHON_EXE:-python3} flow/layout_plot.py --output doc/plots/flow_layout.png

plots:
	$(PYTHON) -m benches.dco --plot doc/plots/dco_tuning.png
	SIGNOFF_CORNER=tt $(PYTHON) -m benches.tdc --plot doc/plots/tdc_transfer.png \
	  --replot build/run/tt/tdc_transfer/transfer_tt.npz
	SIGNOFF_CORNER=tt $(PYTHON) -m benches.model --plots doc/plots \
	  --figures jitter_by_source,jitter_transfer,cold_start \
	  --replot build/signoff/adpll/spec/model/tt/model/inputs.pickle
	SIGNOFF_CORNER=ss_hot $(PYTHON) -m benches.model --plots doc/plots --figures temperature_ramp \
	  --replot build/signoff/adpll/spec/model/ss_hot/model/inputs.pickle
	for corner in tt ss_hot ff_cold; do \
	  SIGNOFF_CORNER=$$corner $(PYTHON) -m benches.loop --plot doc/plots/lock_transient_{corner}.png \
	    --replot build/signoff/adpll/spec/loop/$$corner/loop/transient_$$corner.npz || exit 1; \
	done

blocks:
	$(PYTHON) -m benches.div
	$(PYTHON) -m benches.retime
	$(PYTHON) -m benches.fcnt
	$(PYTHON) -m benches.buffers

# the div bench's design run at every crossing of supply and temperature with ss and ff devices, and tt
div_conditions:
	$(PYTHON) -m benches.div --conditions --jobs $${JOBS:-2}

clean:
	rm -rf build
