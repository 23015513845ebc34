# Block schematics drawn in xschem, netlisted with the kit's own xschemrc

XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_BLOCKS := blocks
XSCHEM_NETLISTS := build/netlist
PYTHON ?= python3

.SECONDEXPANSION:

# A block's schematic is typed out by make_sch.py beside it.
$(XSCHEM_BLOCKS)/%.sch: $$(@D)/make_sch.py porcell/xschem.py
	PYTHONPATH=$(CURDIR) $(PYTHON) $<

# The kit's xschemrc reads the kit's name from PDK; another kit's name there makes it stop
# half-way with only a line in the log, so PDK is set and the log is read.
# xschem runs started together can exit 1 with no netlist, or cut one short, unless undo
# is kept in memory. top_is_subckt writes the top level as a .subckt of its pins. The
# schematic's own folder holds the symbols of the block's subcircuits.
# On a garbled file xschem exits 0 with an empty .subckt, hence the check after it. A block
# that places a subcircuit of its own gets that .subckt after its own.
# A cell's schematic is blocks/CELL/CELL.sch unless SCHEMATIC_CELL names another.
$(XSCHEM_NETLISTS)/%.spice: $$(or $$(SCHEMATIC_$$*),$(XSCHEM_BLOCKS)/$$*/$$*.sch)
	@rm -rf $@ $@.d
	@test -f "$(XSCHEM_RC)" || { echo "no xschemrc at $(XSCHEM_RC)" >&2; exit 1; }
	@mkdir -p "$$HOME/.xschem" $@.d
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile "$(XSCHEM_RC)" --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(abspath $(<D))' \
	  -l $@.d/xschem.log -o $@.d $<
	@test -s $@.d/xschem.log && ! grep -i 'error:' $@.d/xschem.log >&2 \
	  || { echo "$<: xschem reported errors or wrote no log, see $@.d/xschem.log" >&2; exit 1; }
	@sed -n '/^\.subckt /,/^\.ends/p' $@.d/$*.spice > $@.d/subckt
	@awk -v cell=$* '/^\.subckt / { if (NF < 3) bad = 1; if ($$2 == cell) top++ } /IS MISSING/ { bad = 1 } \
	  /^[^*.+]/ { devices++ } END { exit bad || top != 1 || !devices }' $@.d/subckt \
	  || { echo "$<: xschem wrote no .subckt $* with ports and devices, or missed a symbol" >&2; exit 1; }
	@mv $@.d/subckt $@ && rm -rf $@.d
