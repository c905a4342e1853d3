# ziguard: compile and sign off one protection network.
#   make                 compile, sign off and measure the default network (lna_input, the use-case-1 network)
#   make DESIGN=spine check   the spine network, to the checker
#   make help            lists the targets
# Every target is a real file under build/$(DESIGN)/; each stage reads only
# what the stage before it wrote there.

DESIGN   ?= lna_input
SPEC     := designs/$(DESIGN).yaml
B        := build/$(DESIGN)
PY       ?= python3
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds the kit ihp-sg13g2)
endif
CORNERS  ?= tt,slow,fast
PORTS    := $(shell $(PY) -c "import yaml;print(','.join(yaml.safe_load(open('$(SPEC)'))['pins']))" 2>/dev/null)
SRC      := $(shell find src/ziguard -name '*.py' -o -name '*.yaml')

GDS      := $(B)/$(DESIGN).gds
SPICE    := $(B)/$(DESIGN).spice
DRC      := $(B)/drc/report.json
OWN      := $(B)/own_rules/report.json
LVS      := $(B)/lvs/report.json
EXTRACT  := $(B)/extract/report.json
# the benches' inputs: one post-layout netlist per corner, each extracted at its
# corner's extraction corner (src/ziguard/spec/corners.yaml), and tt with the
# supply joined at one end of each rail (a sensitivity of the sharing bench)
POSTS    := $(foreach c,tt slow fast,$(B)/extract/$(DESIGN).$(c).post.spice) $(B)/extract/$(DESIGN).tt.one_end.post.spice
BENCHES  := cesd hbm_ps hbm_ns ramp leakage tau sharing
BENCH    := $(foreach b,$(BENCHES),$(B)/bench/$(b).json)
SIGNOFF  := $(B)/rows/signoff.json
FAULTS   := $(B)/rows/faults.json
CHECK    := $(B)/check.json
# fixed fault cases (survivors of a random draw) that the faults stage runs on every design
FIXED    := tests/cases/survivors.yaml
PNG      := $(B)/$(DESIGN).png
# every recipe's command runs through STAGE: it prints what the stage does and
# its time, and exits with the command's own status
STAGE    = $(PY) -m ziguard.stage

.PHONY: all help gds drc lvs extract bench faults check png clean
.DELETE_ON_ERROR:

all: $(CHECK) $(PNG)

help:
	@echo "make [DESIGN=name]   all of the below for designs/<name>.yaml (default lna_input)"
	@echo "  $(GDS), $(SPICE)   compile: layout and the SPICE view LVS compares against"
	@echo "  $(DRC)             kit KLayout DRC: main, extra and antenna rules (make drc)"
	@echo "  $(OWN)             our own layout rules: ESD stripe size, declared guard rings whole, PAD clear"
	@echo "  $(LVS)             kit LVS (deep) plus the port-order wrapper LVS (make lvs)"
	@echo "  $(EXTRACT)         Magic C at each extraction corner, R networks, Magic R, post-layout"
	@echo "                     netlists $(B)/extract/$(DESIGN).{tt,slow,fast,tt.one_end}.post.spice (make extract)"
	@echo "  $(SIGNOFF)   the sign-off figures as rows of the specification's table"
	@echo "  $(FAULTS)    planted faults that LVS, DRC and our own rules must catch, with $(FIXED) (make faults)"
	@echo "  $(B)/bench/{$(shell echo $(BENCHES) | tr ' ' ,)}.json"
	@echo "                     ngspice benches on the post-layout netlist at $(CORNERS) (make bench)"
	@echo "  $(CHECK)           the specification table checker and its unmet list (make check)"
	@echo "  $(PNG)          a picture of the layout, KLayout with the kit's layer colours (make png)"
	@echo "Each stage prints what it runs and its time (== stage: ... done in N s)."

gds: $(GDS)
drc: $(DRC)
lvs: $(LVS)
extract: $(EXTRACT)
bench: $(BENCH)
faults: $(FAULTS)
check: $(CHECK)
png: $(PNG)

$(GDS) $(SPICE) $(B)/compile.json &: $(SPEC) $(SRC)
	$(STAGE) "compile $(SPEC): GDS, SPICE view, compile.json" -- $(PY) -m ziguard.compile $(SPEC) --out $(B)

$(DRC): $(GDS)
	rm -rf $(B)/drc && mkdir -p $(B)/drc
	$(STAGE) "kit DRC (main, extra, antenna)" -- $(PY) -m ziguard.signoff.drc $(GDS) --run-dir $(B)/drc/run --out $@.tmp --topcell $(DESIGN) --antenna
	mv $@.tmp $@

$(OWN): $(GDS)
	rm -rf $(B)/own_rules && mkdir -p $(B)/own_rules
	$(STAGE) "own layout rules" -- $(PY) -m ziguard.signoff.own_rules $(GDS) --out $@.tmp
	mv $@.tmp $@

$(LVS): $(GDS) $(SPICE)
	rm -rf $(B)/lvs && mkdir -p $(B)/lvs
	$(STAGE) "kit LVS and port order" -- $(PY) -m ziguard.signoff.lvs $(GDS) $(SPICE) --run-dir $(B)/lvs/run --ports $(PORTS) --out $@.tmp
	mv $@.tmp $@

$(EXTRACT) $(POSTS) &: $(GDS) $(LVS) $(B)/compile.json
	rm -rf $(B)/extract && mkdir -p $(B)/extract
	$(STAGE) "extraction at each corner's extraction corner (Magic C, R networks, post-layout netlists)" -- $(PY) -m ziguard.signoff.extract $(GDS) --lvs-report $(LVS) --out-dir $(B)/extract --subckt $(DESIGN) --ports $(PORTS) --spec $(SPEC) --compile-json $(B)/compile.json

$(SIGNOFF): $(B)/compile.json $(DRC) $(OWN) $(LVS) $(EXTRACT)
	mkdir -p $(B)/rows
	$(STAGE) "sign-off rows" -- $(PY) -m ziguard.signoff.summary $(B) --design $(DESIGN) --out $@.tmp
	mv $@.tmp $@

$(FAULTS): $(GDS) $(SPICE) $(LVS) $(FIXED)
	rm -rf $(B)/faults && mkdir -p $(B)/rows
	$(STAGE) "planted faults (LVS, DRC, own rules)" -- $(PY) -m ziguard.signoff.faults $(GDS) $(SPICE) --ports $(PORTS) --topcell $(DESIGN) --spec $(SPEC) --fixed-cases $(FIXED) --run-dir $(B)/faults --out $@.tmp
	mv $@.tmp $@

$(BENCH) &: $(POSTS) $(SIGNOFF) $(SPICE)
	rm -rf $(B)/bench && mkdir -p $(B)/bench
	$(STAGE) "ngspice benches at $(CORNERS)" -- $(PY) -m ziguard.benches $(B)/extract --subckt $(DESIGN) --design-yaml $(SPEC) --spice-view $(SPICE) --out $(B)/bench --corners $(CORNERS) --short

$(CHECK): $(BENCH) $(SIGNOFF) $(FAULTS)
	$(STAGE) "specification table checker" -- $(PY) -m ziguard.check $(B)/bench $(B)/rows --design $(DESIGN) --out $@.tmp
	mv $@.tmp $@

$(PNG): $(GDS)
	$(STAGE) "layout picture (KLayout, kit layer colours)" -- $(PY) -m ziguard.png $(GDS) --out $@.tmp.png
	mv $@.tmp.png $@

clean:
	$(STAGE) "clean $(B)" -- rm -rf $(B)
