PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= tone
CORNER ?= tt
CORNERS := tt ss_cold ff_hot fs_hot sf_cold

.PHONY: setup tone sim layout pytest signoff test records clean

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

# too long for CI: the model's burst SNR against input level at every corner, from its block benches
records: setup layout
	mkdir -p build/records
	for corner in $(CORNERS); do \
	  signoff sim signoff/speedbalun.toml model --corner $$corner > build/records/model_$$corner.txt || exit 1; \
	  cp build/signoff/speedbalun.sim.model/spec/model/$$corner/model.json build/records/model_$$corner.json || exit 1; \
	  $(PYTHON) -m model snr build/records/model_$$corner.json --output build/records/snr_$$corner.csv || exit 1; \
	done

clean:
	rm -rf build
