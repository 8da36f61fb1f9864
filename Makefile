# bight-relay: everyday commands
CORNER ?= typ
TEMP   ?=
CONFIG := signoff/pa.toml
AT     := $(if $(TEMP),--at temp=$(TEMP),)

.PHONY: sp p1db op dac trimbench trim test test-trim test-measure signoff layout lvs pex model evm

# one bench at one corner: make sp CORNER=slow TEMP=-40
sp p1db op dac:
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(AT)

trimbench:
	signoff sim $(CONFIG) trim --corner $(CORNER) $(AT)

# make trim IDD0=17.7 IDD31=24.8 [TARGET=20] [IDDV=...]
trim:
	@tclsh trim/trim.tcl idd0=$(IDD0) idd31=$(IDD31) \
	  $(if $(TARGET),target=$(TARGET),) $(if $(IDDV),iddv=$(IDDV),)

test-trim:
	tclsh tests/run_trim.tcl

# known answers for the benches' own measurements
test-measure:
	tclsh tests/sp_known.tcl
	tclsh tests/p1db_known.tcl

signoff:
	tclsh tests/signoff.tcl $(CONFIG)

# The README's test command, which .ci/run calls.
test: test-trim test-measure signoff

layout lvs pex model evm:
	@echo "make $@: not built yet (signoff/pending lists it)" >&2; exit 1
