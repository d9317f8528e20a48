# gom-mdll-spine: benches at one corner, tests and sign-off
CORNER ?= tt
CONFIG := signoff/mdll.toml
BENCHES := refbuf mux spur dl div sel bbpd spine loop

.PHONY: test signoff $(BENCHES) plots loop300

test:
	python3 -m pytest -q tests

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

# the transistor loop once at the bottom of the reference range (300 MHz), slow corner
loop300:
	LOOP_REF_MHZ=300 signoff sim $(CONFIG) loop --corner ss
