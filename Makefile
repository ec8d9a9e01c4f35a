# bathy-zoom build: netlists, logic, tests and sign-off

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS    := ota1 int1_rc ota2 int2_rc summer fine_comp dac_drv_set dac_drv_clear dac_unit sar_rc sar_core bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LOGIC    := build/logic/conv_ctrl.spice build/logic/sg13g2_cells.v
CONFIGS  := $(wildcard signoff/*.toml)
XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist logic layout test signoff dc crossed clean

all: netlist logic layout

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@test -s $@

logic: $(LOGIC)

build/logic/conv_ctrl.v: rtl/conv_ctrl.sv scripts/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c scripts/synth.tcl

build/logic/conv_ctrl.spice: build/logic/conv_ctrl.v scripts/verilog_to_spice.tcl
	tclsh scripts/verilog_to_spice.tcl $< $@

# Kit cell models for Icarus, without their specify blocks
build/logic/sg13g2_cells.v: scripts/cell_models.tcl
	@mkdir -p $(@D)
	tclsh scripts/cell_models.tcl $@

# Drawn SAR core: Magic writes the GDS from the layout scripts, KLayout a picture of it
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/sar_core.gds

build/layout/sar_core.gds: $(wildcard layout/*.tcl)
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag $@
	cd $(@D) && $(MAGIC) $(CURDIR)/layout/sar_core.tcl > magic.log 2>&1 < /dev/null
	@test -s $@

doc/sar_core_layout.png: build/layout/sar_core.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@

test: all
	tclsh tests/all.tcl

signoff: all
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run -j 16 $$config || exit 1; \
	done

# Main job: the whole converter on transistors at one DC input (VIN in volts, CORNER)
VIN    ?= 0.0
CORNER ?= tt
dc: all
	tclsh scripts/convert_dc.tcl --vin $(VIN) --corner $(CORNER)

# Crossed corners of the block benches, outside CI (scripts/crossed.toml, doc/crossed_corners.rst)
CROSSED_BENCHES := int1_loop int1_startup int2_loop bias_startup fine_comp sar dac_levels trim
crossed: all
	@mkdir -p build
	signoff sim -j 2 --out build/crossed scripts/crossed.toml $(CROSSED_BENCHES) 2>&1 | tee build/crossed.log

clean:
	rm -rf build
