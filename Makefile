# bight-relay: everyday commands
CORNER ?= typ
TEMP   ?=
CONFIG := signoff/pa.toml
AT     := $(if $(TEMP),--at temp=$(TEMP),)

.PHONY: sp p1db op dac powerup mute trimbench trim test test-trim test-measure test-model signoff layout lef plot lvs pex extraction model evm curves datasheet logic flow

MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS    := build/layout/pa_core.gds
LEADS  := build/layout/pa_core_leads.spice
LEF    := build/layout/pa_core.lef
EXTRACTED := build/extracted/pa_core.spice

# one bench at one corner on the drawn core: make sp CORNER=slow TEMP=-40
sp p1db op dac powerup mute: $(EXTRACTED)
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(AT)

trimbench: $(EXTRACTED)
	signoff sim $(CONFIG) trim --corner $(CORNER) $(AT)

# make trim IDD0=17.7 IDD31=24.8 [TARGET=20] [IDDV=...]
trim:
	@tclsh trim/trim.tcl idd0=$(IDD0) idd31=$(IDD31) \
	  $(if $(TARGET),target=$(TARGET),) $(if $(IDDV),iddv=$(IDDV),)

test-trim:
	tclsh tests/run_trim.tcl

# known answers for the benches' own measurements (the cells read the drawn leads)
test-measure: $(LEADS)
	tclsh tests/sp_known.tcl
	tclsh tests/p1db_known.tcl

# the drawn core: the kit's multi-emitter PCells (KLayout), then GDS and its leads' L and R from the Magic script
layout: $(GDS)
$(GDS) $(LEADS) &: layout/pa_core.tcl layout/leads.tcl layout/pcell.tcl cells/pa_pair.spice
	@mkdir -p build/layout
	tclsh layout/pcell.tcl cells/pa_pair.spice build/layout
	$(MAGIC) layout/pa_core.tcl </dev/null
	@test -s $(GDS) || { echo "make layout: no $(GDS)" >&2; exit 1; }
	@test -s $(LEADS) || { echo "make layout: no $(LEADS)" >&2; exit 1; }

# the core's LEF abstract from the GDS: pins on their own metal, the rest OBS
lef: $(LEF)
$(LEF): $(GDS) layout/lef.tcl cells/pa_core.spice
	$(MAGIC) layout/lef.tcl </dev/null
	@test -s $(LEF) || { echo "make lef: no $(LEF)" >&2; exit 1; }

# picture of the drawn core: Magic's plot needs a display, Xvfb gives it one
plot: doc/pa_core_layout.png
doc/pa_core_layout.png: $(GDS) layout/plot.tcl
	xvfb-run -a $(subst -dnull,-d XR,$(MAGIC)) layout/plot.tcl </dev/null >/dev/null
	pnmtopng build/layout/pa_core.pnm > $@

# DRC, LVS, C-only extraction and the core's own row
lvs: $(GDS) $(LEF)
	tclsh tests/signoff.tcl signoff/pa_core.toml

# Magic's extraction with the MOS stripes merged: the netlist every bench simulates
extraction: $(EXTRACTED)
$(EXTRACTED): $(GDS) layout/merge.tcl $(wildcard cells/pa_*.spice)
	signoff extract signoff/pa_core.toml pa_core --to build/magic
	@mkdir -p build/extracted
	tclsh layout/merge.tcl build/magic/pa_core.spice $@

# sp and p1db on the extraction at one corner
pex: $(EXTRACTED)
	signoff sim $(CONFIG) sp p1db --corner $(CORNER) $(AT)

signoff: $(EXTRACTED) $(LEF)
	tclsh tests/signoff.tcl signoff/pa_core.toml
	tclsh tests/signoff.tcl $(CONFIG)

# The README's test command, which .ci/run calls.
test: test-trim test-measure test-model plot signoff

# the trim register: its bench, then its flow to the routed design
logic:
	tclsh logic/logic.tcl

flow:
	tclsh logic/flow.tcl

# the model's table at one corner from its own staircase (about 25 minutes): make model CORNER=fast
model: $(EXTRACTED)
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	cp build/model/$(CORNER)/spec/model/$(CORNER)/pa_$(CORNER).tbl model/tables/pa_$(CORNER).tbl

# the model at one corner: its P1dB and 64-QAM EVM at 6 dB back-off
evm:
	@mkdir -p build/evm
	tclsh model/model.tcl model/tables/pa_$(CORNER).tbl -out build/evm/constellation_$(CORNER).txt

# the model's and the EVM measure's known answers
test-model:
	tclsh tests/model_known.tcl

# the datasheet's sweeps at the five corners, then its plots
curves: $(EXTRACTED)
	signoff sim $(CONFIG) curves --corner typ,slow,slow_hot,fast,fast_hot --out build/curves

datasheet:
	@test -d build/curves || { echo "make datasheet: run make curves first" >&2; exit 1; }
	$(MAKE) evm CORNER=typ
	tclsh doc/plots.tcl build/curves/spec/curves build/evm/constellation_typ.txt
