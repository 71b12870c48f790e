CONFIG := signoff/scarlet_cone.toml
CORNERS := tt slow_cold slow_hot fast_cold fast_hot
ROW_BENCHES := function dc_sweep bandwidth overshoot stability noise supply startup
CHAR_BENCHES := char_feedback char_noise
BLOCK_BENCHES := block_bias_ref block_loop_amp block_feedback block_follower block_pd_sink block_range_sense

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := bias_ref loop_amp feedback follower pd_sink range_sense
BLOCK_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(CURDIR)/build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/range_ctrl/base

.PHONY: test main signoff char blocks powerup psrr rangeheld cases layout pictures crossings model datasheet \
	logic range_ctrl_tb flow

# tcltest suite of the measurement code
test:
	tclsh tests/all.tcl

# every row bench on the whole IP at the typical corner, without mismatch
main: layout
	@for bench in $(ROW_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# the whole sign-off, as CI runs it
signoff: layout logic
	signoff run $(CONFIG)

# single-device measurements behind the budgets, at every corner
char:
	@for bench in $(CHAR_BENCHES); do for corner in $(CORNERS); do \
		signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	done; done

# block benches, at every corner
blocks:
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
		signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	done; done

# recovery of OUT after power-up, 1 nA on range L and 10 nA on range H, at every corner
powerup:
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) powerup --corner $$corner --at iph=1e-9 || exit 1; \
		signoff sim $(CONFIG) powerup --corner $$corner --at iph=1e-8 --at range_h=1 || exit 1; \
	done

# contrast per mV of supply ripple at 10 nA on range L, and each block's share, at every corner
psrr:
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) supply_rejection --corner $$corner || exit 1; \
	done

# a change to range H at 10 nA after CC_TOP has rested for half a second, at every corner
rangeheld:
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) range_held --corner $$corner || exit 1; \
	done

# row and block benches at the supply and passive crossings, into doc/crossings.md
crossings: layout
	tclsh tools/crossings.tcl

# synthetic sweeps of the log fit tests
cases:
	tclsh tests/cases/make_cases.tcl

# drawn blocks, from their Magic scripts
layout: $(BLOCK_GDS) build/layout/scarlet_cone.gds build/own/follower.spice build/own/scarlet_cone.spice

# the scripts share their helpers
$(BLOCK_GDS) build/layout/scarlet_cone.gds: layout/helpers.tcl
build/layout/pd_sink.gds build/layout/range_sense.gds: layout/rows.tcl

# the macro places the blocks' GDS and writes its LEF beside its own
build/layout/scarlet_cone.gds: $(BLOCK_GDS)
build/layout/scarlet_cone.lef: build/layout/scarlet_cone.gds

# the follower's extraction with its well diodes, which Magic's deck lacks
build/own/%.spice: build/layout/%.gds cells/%.spice tools/well_diodes.tcl
	@mkdir -p build/own
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) tools/well_diodes.tcl $* $< cells/$*.spice $@ < /dev/null > build/own/$*.log 2>&1
	@test -s $@ || { echo "well_diodes: $@ was not written, see build/own/$*.log" >&2; exit 1; }

build/own/scarlet_cone.spice: build/layout/scarlet_cone.gds cells/scarlet_cone_macro.spice tools/well_diodes.tcl
	@mkdir -p build/own
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) tools/well_diodes.tcl scarlet_cone $< cells/scarlet_cone_macro.spice $@ < /dev/null > build/own/scarlet_cone.log 2>&1
	@test -s $@ || { echo "well_diodes: $@ was not written, see build/own/scarlet_cone.log" >&2; exit 1; }

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { echo "layout: $@ was not written, see build/layout/$*.log" >&2; exit 1; }

# Verilog-A model of the whole IP, compiled for ngspice
model: build/model/scarlet_cone.osdi

build/model/scarlet_cone.osdi: models/scarlet_cone.va
	@mkdir -p build/model
	openvaf $< -o $@

# layout pictures for the datasheet
pictures: layout doc/range_ctrl_layout.png
	@for cell in $(LAYOUT_CELLS) scarlet_cone; do \
		$(PYTHON_EXE) tools/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

doc/range_ctrl_layout.png: flow
	$(PYTHON_EXE) tools/layout_png.py $(FLOW_RESULTS)/6_final.gds $@ 400

# range controller RTL, for d_cosim and for its testbench
logic: build/logic/range_ctrl.vvp build/logic/range_ctrl_tb.vvp

build/logic/range_ctrl.vvp: rtl/range_ctrl.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $<

build/logic/range_ctrl_tb.vvp: rtl/range_ctrl.sv benches/range_ctrl_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

range_ctrl_tb:
	tclsh tools/range_ctrl_tb.tcl

# range controller through the kit's OpenROAD flow, into build/flow/
flow:
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/range_ctrl/config.mk WORK_HOME=$(FLOW_WORK) NUM_CORES=2

# datasheet plots in doc/, rebuilt from fresh runs every time, the layout pictures,
# and the datasheet's results and model tables from a whole sign-off run
datasheet: pictures
	@command -v gnuplot >/dev/null || { \
		export DEBIAN_FRONTEND=noninteractive; \
		apt-get update -qq && apt-get install -y --no-install-recommends gnuplot-nox; \
	}
	tclsh tools/datasheet.tcl
	signoff run $(CONFIG)
	tclsh tools/spec_table.tcl
