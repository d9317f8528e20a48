# gom-mdll-spine: benches at one corner, tests and sign-off
CORNER ?= tt
CONFIG := signoff/mdll.toml
BENCHES := refbuf mux spur dl div sel bbpd spine model loop logic

.PHONY: test signoff crossings loop300 loop-full band-change enable-sweep spur-split duty-range wires margins logic-5c1958e $(BENCHES)

test:
	python3 -m pytest -q tests

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

# each block's shortest bench, the model bench and the loop at the range crossings, outside CI; writes doc/crossings.rst
crossings:
	python3 tools/crossings.py

# every corner bench at tt, ss and ff with doubled wire loads (kw = 2), outside CI; writes doc/wires.rst
wires:
	python3 tools/wires.py

# each row's margin at kw = 1 (the values of run W, the CI run of commit 97d063a) and at kw = 2 (doc/wires.rst);
# writes doc/margins.rst
margins:
	python3 tools/margins.py doc/run_w_values.csv "run W, commit 97d063a"

# the transistor loop once at the bottom of the reference range (300 MHz), slow corner
loop300:
	LOOP_REF_MHZ=300 signoff sim $(CONFIG) loop --corner ss

# the whole loop as one transistor run of 121 reference cycles (lock, locked window, both steps), as
# before the split; its figures are recorded in doc/loop_full.rst
loop-full:
	LOOP_RUNS=full signoff sim $(CONFIG) loop --corner $(CORNER)

# a band change in lock on transistors, as mdll_ctrl makes it at a fine rail, both ways; its figures
# are recorded in doc/band_change.rst. signoff judges the loop rows, which this run does not print,
# so its exit status is not the target's: the target fails unless the bench printed its last figure.
BAND_CHANGE_LOG := build/signoff/mdll.sim.loop/spec/loop/$(CORNER)/command.log
band-change:
	-LOOP_RUNS=band_change signoff sim $(CONFIG) loop --corner $(CORNER)
	grep '^band_change_' $(BAND_CHANGE_LOG)
	grep -q '^band_change_run_sim_ns = ' $(BAND_CHANGE_LOG)

# the spur bench with the two variants that split REFB's load between the mux and the detector
spur-split:
	SPUR_VARIANTS=all signoff sim $(CONFIG) spur --corner $(CORNER)

# the loop bench's enable sweep alone, with every core; its figures are recorded in
# doc/enable_sweep.rst. As with band-change, signoff judges loop rows that this run does not print,
# so the target fails unless the bench printed its last figure.
SWEEP_LOG := build/signoff/mdll.sim.loop/spec/loop/$(CORNER)/command.log
enable-sweep:
	-LOOP_RUNS=sweep signoff sim $(CONFIG) loop --corner $(CORNER)
	grep '^sweep' $(SWEEP_LOG)
	grep -q '^sweep_run_wall_s = ' $(SWEEP_LOG)

# the spine bench with its seeded duty runs at 2.4 GHz as well as 3.2 GHz
duty-range:
	SPINE_DUTY_TARGETS=3g2,2g4 signoff sim $(CONFIG) spine --corner $(CORNER)

# the logic bench's cases on the RTL of commit 5c1958e, before the repairs of the corners review;
# the outcomes are recorded in doc/design_review.rst
OLD_RTL := build/rtl-5c1958e
logic-5c1958e:
	rm -rf $(OLD_RTL) && mkdir -p $(OLD_RTL)
	git archive 5c1958e rtl | tar -x -C $(OLD_RTL) --strip-components=1
	python3 tb/logic.py --rtl $(OLD_RTL) --build build/logic-5c1958e
