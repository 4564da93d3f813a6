PYTHON ?= python3
CONFIG := signoff/vigmet.toml
RTL_BUILD := build/rtl

.PHONY: setup rtl test test-rtl test-python loop signoff crossings

# SETUP
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# LOGIC
rtl: $(RTL_BUILD)/search.vvp

$(RTL_BUILD)/search.vvp: rtl/search.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ $<

$(RTL_BUILD)/search_tb.vvp: rtl/search.sv tests/rtl/search_tb.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ $^

# TESTS
test: setup test-rtl test-python

# A failing check fails the target unless its name is listed in known_misses.txt.
test-rtl: $(RTL_BUILD)/search_tb.vvp
	vvp -n $< > $(RTL_BUILD)/search_tb.log 2>&1 || true
	cat $(RTL_BUILD)/search_tb.log
	grep -Eq '^[0-9]+ passed, [0-9]+ failed$$' $(RTL_BUILD)/search_tb.log
	awk 'FILENAME == ARGV[1] { if ($$1 != "") known[$$1] = 1; next } \
	     /^FAIL / && !($$2 in known) { print "unlisted failure: " $$2; bad = 1 } \
	     END { exit bad }' tests/rtl/known_misses.txt $(RTL_BUILD)/search_tb.log

test-python:
	$(PYTHON) -m pytest -q tests

# LOOP AND SIGN-OFF
loop: setup rtl
	mkdir -p build
	signoff sim $(CONFIG) lockpoint --corner tt --samples 0 --at temp=27 --out build/loop | tee build/loop.txt
	@grep -o 'f_lock_mhz=[0-9.eE+-]*' build/loop.txt | sed 's/f_lock_mhz=/FOUT locked at typical, 27 C, on transistors (lock point): /; s/$$/ MHz/' | grep . \
	  || { echo "no locked frequency was printed"; exit 1; }

signoff: rtl
	signoff run $(CONFIG)

# CROSSINGS
# Each block's shortest bench once at the crossings of the specification's ranges, outside CI.
# make -j4 crossings runs four at a time; each run prints its figures into build/crossings/.
CROSSING_BENCHES := cp offset detpath tuning startup lockpoint
CROSSINGS := slow_cold_typical_rc@-40 fast_hot_low_supply@125 slow_high_rc@125 fast_low_rc@-40
CROSSING_RUNS := $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(crossing)/$(bench).txt))

crossings: $(CROSSING_RUNS)
	cat $^ > build/crossings/results.txt
	cat build/crossings/results.txt

build/crossings/%.txt: rtl
	mkdir -p $(dir $@)
	crossing=$(notdir $(patsubst %/,%,$(dir $*))); \
	signoff sim crossings/vigmet.toml $(notdir $*) --corner $${crossing%@*} --samples 0 \
	  --at temp=$${crossing#*@} --out build/crossings/$*.run > $@.part 2>&1; \
	status=$$?; echo "signoff sim exit status $$status" >> $@.part; mv $@.part $@
