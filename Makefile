# gom-mdll-spine: benches at one corner, tests and sign-off
CORNER ?= tt
CONFIG := signoff/mdll.toml
BENCHES := refbuf mux dl div sel bbpd spine loop

.PHONY: test signoff $(BENCHES) plots

test:
	python3 -m pytest -q tests

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff:
	signoff run $(CONFIG)
