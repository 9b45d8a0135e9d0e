PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= tone
CORNER ?= tt
CORNERS := tt ss_cold ff_cold fs_hot sf_cold
CURVE_CORNERS ?= tt,ss_cold,ff_cold,fs_hot,sf_cold
CURVES := build/curves

.PHONY: setup tone sim layout pytest signoff test records curves mismatch clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# main job: the 20 MHz tone through the whole circuit at the typical corner
tone: setup layout
	signoff sim signoff/speedbalun.toml tone --corner tt

# one bench at one corner, while designing
sim: setup layout
	signoff sim signoff/speedbalun.toml $(BENCH) --corner $(CORNER)

# sb_core from the kit's device generators, into build/layout; magic exits 0 after a script error, so the target tests its output
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/sb_core.tcl </dev/null
	test -f build/layout/sb_core.mag

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration whole, the drawn core built first; the pending list is printed whatever the verdict, and a SIGNOFF FAIL fails the target
signoff: setup layout
	@status=0; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || status=1; done; \
	echo "pending:"; cat signoff/pending; exit $$status

test: pytest signoff

# too long for CI: the model with its offset groups at every corner, and its burst SNR against input level, from its block benches
records: setup layout
	signoff sim doc/curves/curves.toml model_offset --corner $(CURVE_CORNERS) -j 2 --out build/records/model
	for corner in $(CORNERS); do \
	  $(PYTHON) -m model snr build/records/model/spec/model_offset/$$corner/model.json --output build/records/snr_$$corner.csv || exit 1; \
	done

# the datasheet's curves into doc/plots, two simulations at once; the SNR plot reads the records
curves: setup layout records
	signoff sim doc/curves/curves.toml ac noise startup window power_down modes_gain --corner $(CURVE_CORNERS) -j 2 --out $(CURVES)/corners
	signoff sim signoff/speedbalun.toml offset --corner tt --samples 30 -j 2 --out $(CURVES)/offset
	signoff sim doc/curves/curves.toml thd_sweep --corner tt -j 2 --out $(CURVES)/thd
	$(PYTHON) doc/plots.py --runs $(CURVES)/corners/spec --offset $(CURVES)/offset/spec --thd $(CURVES)/thd/spec --corners $(CURVE_CORNERS)

# too long for CI: the gain over 200 mismatch samples at sf_cold and fs_hot, the offset over 200 samples
# of another seed than the row's, and the supply ripple over 30 samples at tt, into build/mismatch
# signoff sim exits 1 when a row misses over these samples; that is a record, so each run goes on and the target fails at the end
mismatch: setup layout
	@status=0; \
	signoff sim signoff/speedbalun.toml ac --corner sf_cold,fs_hot --samples 200 -j 4 --out build/mismatch/gain || status=1; \
	signoff sim signoff/speedbalun.toml offset --corner tt --samples 200 --seed 7 -j 4 --out build/mismatch/offset || status=1; \
	signoff sim signoff/speedbalun.toml ripple --corner tt --samples 30 -j 4 --out build/mismatch/ripple || status=1; \
	exit $$status

clean:
	rm -rf build
