PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= tone
CORNER ?= tt

.PHONY: setup tone sim pytest signoff test clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# main job: the 20 MHz tone through the whole circuit at the typical corner
tone: setup
	signoff sim signoff/speedbalun.toml tone --corner tt

# one bench at one corner, while designing
sim: setup
	signoff sim signoff/speedbalun.toml $(BENCH) --corner $(CORNER)

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration whole; the pending list is printed whatever the verdict, and a SIGNOFF FAIL fails the target
signoff: setup
	@status=0; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || status=1; done; \
	echo "pending:"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
