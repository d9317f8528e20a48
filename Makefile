# gom-mdll-spine: benches at one corner, tests and sign-off
CORNER ?= tt
CONFIG := signoff/mdll.toml
BENCHES := refbuf mux dl div sel bbpd spine loop

.PHONY: test signoff crossings $(BENCHES) plots

test:
	python3 -m pytest -q tests

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

# each block's shortest bench at the range crossings, outside CI; writes doc/crossings.rst
crossings:
	python3 tools/crossings.py
