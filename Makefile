CELLS := INV_1 TH22_1 TH23_1 TH34W2_1 TH12_1 TH13_1 TIEHI TIELO INV_2 BUF_2 TH22_2 TH33_1 TH24COMP_1 TAP FILL
LOGIC_CELLS := INV_1 TH22_1 TH23_1 TH34W2_1 TH12_1 TH13_1 TIEHI TIELO INV_2 BUF_2 TH22_2 TH33_1 TH24COMP_1
SIZED_CELLS := INV_1 TH22_1 TH23_1 TH34W2_1 TH12_1 TH13_1 INV_2 BUF_2 TH22_2 TH33_1 TH24COMP_1
STATE_CELLS := TH22_1 TH23_1 TH34W2_1 TH22_2 TH33_1 TH24COMP_1
WALK_CELLS := $(STATE_CELLS) TH12_1 TH13_1
CORNERS := tt_025C_0v50 tt_025C_1v80
CELL ?=
PAINTED := $(if $(CELL),$(CELL),$(CELLS))

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
TECH_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
SIGNOFF := signoff run signoff/hebal.toml
SIGNOFF_OUT := build/signoff.out
STAGE := sh tests/stage.sh

# Every goal but clean and adopt reads the kit, so a missing kit stops make
# before any tool prints its own error.
ifneq ($(filter-out clean adopt,$(or $(MAKECMDGOALS),all)),)
ifeq ($(origin PDK_ROOT),undefined)
$(error PDK_ROOT is not set; set it to the folder that holds the sky130A kit)
else ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is empty; set it to the folder that holds the sky130A kit)
else ifeq ($(wildcard $(MAGICRC)),)
$(error PDK_ROOT ($(PDK_ROOT)) holds no sky130A kit: $(MAGICRC) is missing)
endif
endif

# sources of each committed view
LEF_SOURCES = cells/$(1) cells/template.tcl cells/cdl.tcl cells/paint.tcl cells/abstract.tcl
CHAR_SOURCES := char/characterise.tcl char/arcs.tcl char/liberty.tcl char/conditions.tcl char/ngspice.tcl char/kit.tcl char/verilog.tcl
LIBERTY_SOURCES := $(foreach cell,$(LOGIC_CELLS),$(call LEF_SOURCES,$(cell))) $(CHAR_SOURCES)
VERILOG_SOURCES = cells/$(1)/cell.tcl $(CHAR_SOURCES) build/lib/hebal_tt_025C_0v50.lib

.PHONY: all views paint lef extract lib verilog benches adopt block tune accept test unit signoff study study-reduced clean

all: views

views: paint lef extract lib verilog benches

# Each layout is painted into a new folder and moved into build/ only when
# Magic has finished. A failed paint removes every view of that cell under
# build/, so that no later step reads a view of an older layout.
paint:
	@mkdir -p build/mag build/gds
	@for cell in $(PAINTED); do \
	    rm -f build/mag/$$cell.mag build/gds/$$cell.gds; \
	    folder=$$(mktemp -d); \
	    if HEBAL_CELL=$$cell HEBAL_OUT=$$folder $(MAGIC) cells/paint.tcl </dev/null >$$folder/paint.out 2>&1 \
	        && [ -s $$folder/$$cell.mag ] && [ -s $$folder/$$cell.gds ]; then \
	        mv $$folder/$$cell.mag build/mag/ && mv $$folder/$$cell.gds build/gds/; \
	    else \
	        grep '^paint:' $$folder/paint.out || tail -5 $$folder/paint.out; rm -rf $$folder; \
	        rm -f build/*/$$cell.*; exit 1; \
	    fi; \
	    rm -rf $$folder; echo "painted $$cell"; \
	done

lef: paint
	@mkdir -p build/lef
	@for cell in $(PAINTED); do \
	    HEBAL_CELL=$$cell HEBAL_MAG=build/mag HEBAL_OUT=build/lef $(MAGIC) cells/abstract.tcl </dev/null >build/lef/$$cell.out 2>&1 \
	        || { grep '^abstract:' build/lef/$$cell.out || tail -5 build/lef/$$cell.out; \
	             rm -f build/lef/$$cell.out build/lef/$$cell.lef; exit 1; }; \
	    rm -f build/lef/$$cell.out; echo "wrote build/lef/$$cell.lef"; \
	done
	@cp lef/hebal_site.lef build/lef/hebal_site.lef

extract: paint
	signoff extract signoff/hebal.toml

# A failed characterisation removes every library, so that no model takes
# the delays of an older layout.
lib: lef extract
	@mkdir -p build/lib
	@tclsh char/characterise.tcl build/char build/lib $(LOGIC_CELLS) || { rm -f build/lib/hebal_*.lib; exit 1; }
	@for corner in $(CORNERS); do echo "wrote build/lib/hebal_$$corner.lib"; done

verilog: lib
	@mkdir -p build/verilog
	@for cell in $(LOGIC_CELLS); do \
	    tclsh char/verilog.tcl $$cell cells/$$cell/cell.tcl build/verilog/$$cell.v build/lib/hebal_tt_025C_0v50.lib \
	        || { rm -f build/verilog/$$cell.v; exit 1; }; \
	    echo "wrote build/verilog/$$cell.v"; \
	done

# The edp benches are generated from the cell descriptions of the cells that
# the loop sizes, which are the logic cells without the tie cells, and the
# walk benches from the statetables of the state-holding cells and the
# functions of the ORs. signoff
# compares each with the committed deck under benches/, so a failed
# generation removes the deck and the comparison fails.
benches:
	@mkdir -p build/benches
	@for cell in $(SIZED_CELLS); do \
	    tclsh benches/edp.tcl $$cell build/benches/edp_$$cell.sp || { rm -f build/benches/edp_$$cell.sp; exit 1; }; \
	    echo "wrote build/benches/edp_$$cell.sp"; \
	done
	@for cell in $(WALK_CELLS); do \
	    tclsh benches/walk.tcl $$cell build/benches/walk_$$cell.sp || { rm -f build/benches/walk_$$cell.sp; exit 1; }; \
	    echo "wrote build/benches/walk_$$cell.sp"; \
	done

# Every view is checked before any is copied, so a refusal changes nothing.
adopt:
	@fresh() { \
	    view=$$1; shift; \
	    [ -f $$view ] || { echo "adopt: $$view is missing; run make views"; exit 1; }; \
	    for source in "$$@"; do [ -e $$source ] || { echo "adopt: $$source, a source of $$view, is missing"; exit 1; }; done; \
	    newer=$$(find "$$@" -type f -newer $$view | head -n 1); \
	    [ -z "$$newer" ] || { echo "adopt: $$view is older than $$newer; run make views"; exit 1; }; \
	}; \
	$(foreach cell,$(CELLS),fresh build/lef/$(cell).lef $(call LEF_SOURCES,$(cell)) && ) \
	$(foreach corner,$(CORNERS),fresh build/lib/hebal_$(corner).lib $(LIBERTY_SOURCES) && ) \
	$(foreach cell,$(LOGIC_CELLS),fresh build/verilog/$(cell).v $(call VERILOG_SOURCES,$(cell)) && ) true
	@mkdir -p lib
	@$(foreach cell,$(CELLS),cp build/lef/$(cell).lef lef/ && ) true
	@$(foreach cell,$(LOGIC_CELLS),cp build/verilog/$(cell).v verilog/ && ) true
	@$(foreach corner,$(CORNERS),cp build/lib/hebal_$(corner).lib lib/ && ) true

# The block reads the committed LEF and Liberty and the painted GDS of each
# cell. A failed flow removes build/block, so that signoff reads no older
# block.
block: paint
	@rm -rf build/block && mkdir -p build/block reports/block
	@HEBAL_TECH_LEF=$(TECH_LEF) HEBAL_LEF=lef HEBAL_LIBERTY=lib/hebal_tt_025C_0v50.lib HEBAL_NETLIST=block/slice4.v \
	    HEBAL_OUT=build/block HEBAL_REPORT=reports/block/slice4.txt \
	    openroad -exit -no_init -no_splash block/flow.tcl </dev/null >build/block/flow.log 2>&1 \
	    || { grep -E '^(\[ERROR|Error)' build/block/flow.log || tail -5 build/block/flow.log; rm -rf build/block; exit 1; }
	@echo "wrote build/block/slice4.odb, build/block/slice4.def and reports/block/slice4.txt"
	@HEBAL_TECH_LEF=$(TECH_LEF) HEBAL_DEF=build/block/slice4.def HEBAL_CELLS=build/gds HEBAL_GDS=build/block/slice4.gds \
	    $(MAGIC) block/gds.tcl </dev/null >build/block/gds.log 2>&1 && [ -s build/block/slice4.gds ] \
	    || { grep '^gds:' build/block/gds.log || tail -5 build/block/gds.log; rm -rf build/block; exit 1; }
	@echo "wrote build/block/slice4.gds"

# The loop paints and measures trials in run folders under build/tune/CELL and
# writes reports/tune/CELL.csv. make accept takes the best point of that
# report into the cell's CDL.
tune:
	@[ -n "$(CELL)" ] || { echo "make tune needs CELL=NAME"; exit 1; }
	tclsh loop/tune.tcl $(CELL)

accept:
	@[ -n "$(CELL)" ] || { echo "make accept needs CELL=NAME"; exit 1; }
	tclsh loop/tune.tcl --accept $(CELL)

unit:
	tclsh tests/all.tcl

study:
	tclsh study/pbf.tcl

study-reduced:
	tclsh study/pbf.tcl --reduced

# signoff ends with SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR. Only PASS
# and OPEN let the test pass, and OPEN only for rows in signoff/pending.
signoff:
	@mkdir -p $(dir $(SIGNOFF_OUT))
	@$(SIGNOFF) >$(SIGNOFF_OUT) 2>&1; status=$$?; cat $(SIGNOFF_OUT); \
	    last=$$(tail -n 1 $(SIGNOFF_OUT)); \
	    case "$$status $$last" in "0 SIGNOFF PASS"*|"0 SIGNOFF OPEN"*) ;; *) echo "signoff: exit $$status, $$last"; exit 1 ;; esac

# The verdict of signoff is printed again as the last line.
test:
	@$(STAGE) unit $(MAKE) --no-print-directory unit
	@$(STAGE) views $(MAKE) --no-print-directory paint lef extract benches
	@$(STAGE) characterise $(MAKE) --no-print-directory lib verilog
	@$(STAGE) block $(MAKE) --no-print-directory block
	@$(STAGE) signoff $(MAKE) --no-print-directory signoff
	@tail -n 1 $(SIGNOFF_OUT)

clean:
	rm -rf build
