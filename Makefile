# ----------------------------------------------------------------------------
# Makefile    Build rules of the shim-bias reference
# ----------------------------------------------------------------------------

.PHONY: all
all: netlist layout
	signoff sim signoff/shim_bias.toml function --corner tt

# ============================================================================
# Generated test inputs
# ============================================================================


.PHONY: cases
cases:
	tclsh tests/cases/trim_cases.tcl tests/cases

# ============================================================================
# Committed files against their generators
# ============================================================================

.PHONY: check-generated
check-generated:
	@scratch=$$(mktemp -d); trap 'rm -rf "$$scratch"' EXIT; \
	tclsh tests/cases/trim_cases.tcl "$$scratch" \
	    || { echo "generated: trim_cases.tcl failed" >&2; exit 1; }; \
	test "$$(ls "$$scratch" | sort)" = "$$(cd tests/cases && ls trim_*.txt | sort)" \
	    || { echo "generated: tests/cases differs from trim_cases.tcl in its files" >&2; exit 1; }; \
	for file in "$$scratch"/*; do \
	    cmp "$$file" "tests/cases/$$(basename $$file)" \
	        || { echo "generated: tests/cases/$$(basename $$file) differs from its script" >&2; exit 1; }; \
	done; echo "generated: test inputs match their script"

# ============================================================================
# Leaf netlists
# ============================================================================

XSCHEM      ?= xschem
NETLIST_DIR := build/netlist
CELLS       := shim_startup shim_core shim_cascode shim_outbank shim_rcbank shim_sinkbank
NETLISTS    := $(CELLS:%=$(NETLIST_DIR)/%.spice)

PORTS_shim_startup := VDD VSS EN PG NG
PORTS_shim_core    := VSS NG NC PC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
PORTS_shim_cascode := VDD VSS PG PC NC PD
PORTS_shim_outbank := VDD PG PC IOUT1 IOUT2 IOUT3 IOUT4
PORTS_shim_rcbank  := VDD VSS EN PG PC PD NG NC IRC1 IRC2
PORTS_shim_sinkbank := VDD VSS EN PG PC ISNK1 ISNK2 ISNK3 ISNK4

.PHONY: netlist
netlist: $(NETLISTS)

# xschem exits 0 with a missing symbol and can cut a netlist short when two
# runs overlap, so runs take turns under a lock and each netlist is checked
# in a scratch folder before it replaces the installed one.
$(NETLIST_DIR)/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p "$$HOME/.xschem" $(@D)
	@set -e; \
	scratch=$$(mktemp -d $(@D)/.$*.XXXXXX); \
	trap 'rm -rf "$$scratch"' EXIT; \
	netlist="$$scratch/$*.spice"; \
	fail() { echo "netlist: $*: $$1" >&2; exit 1; }; \
	flock $(@D)/.xschem.lock $(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc \
	    --tcl 'set undo_type memory' -o "$$scratch" $< \
	    || fail "xschem failed"; \
	test -s "$$netlist" || fail "no netlist written"; \
	! grep -q 'IS MISSING' "$$netlist" || fail "symbol missing"; \
	test "$$(grep -c '^\.subckt ' "$$netlist")" = 1 || fail "not one .subckt"; \
	grep -qx '\.subckt $* $(PORTS_$*)' "$$netlist" || fail "ports differ from $(PORTS_$*)"; \
	test "$$(sed '/^$$/d' "$$netlist" | tail -n 1)" = .ends || fail "no closing .ends"; \
	mv "$$netlist" $@; \
	echo "netlist: $@"

# ============================================================================
# Layout of the drawn blocks
# ============================================================================

LAYOUT_DIR := build/layout
DRAWN      := shim_startup shim_core shim_cascode shim_rcbank
LAYOUTS    := $(DRAWN:%=$(LAYOUT_DIR)/%.gds)
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: $(LAYOUTS)

# Magic exits 0 whatever its script does, and each script writes its GDS as
# its last step, so a stale GDS is removed first and a log with an error line
# is refused.
$(LAYOUT_DIR)/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@set -e; \
	fail() { echo "layout: $*: $$1, see $(@D)/$*.log" >&2; exit 1; }; \
	rm -f $@; \
	(cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< \
	    </dev/null >$*.log 2>&1) || fail "magic failed"; \
	! grep -qiE '^(error|.*\<error\>:)' $(@D)/$*.log || fail "error in the log"; \
	test -s $@ || fail "no GDS written"; \
	echo "layout: $@"

# Centroid of each RS segment from the unit positions in the core's GDS
.PHONY: centroids
centroids: $(LAYOUT_DIR)/shim_core.gds
	tclsh scripts/centroids.tcl $<

# ============================================================================
# Layout pictures
# ============================================================================

# The pictures are committed, and each carries a note that it is generated.
# Magic draws them on a virtual frame buffer (Debian package xvfb).
PICTURES := $(DRAWN:%=doc/plots/%_layout.png)

.PHONY: pictures
pictures: $(PICTURES)

doc/plots/%_layout.png: $(LAYOUT_DIR)/%.gds scripts/layout_png.tcl
	@mkdir -p $(@D)
	tclsh scripts/layout_png.tcl $< $@

# ============================================================================
# Behavioural model
# ============================================================================

# The model bench compiles its own copy into its run folder, so this build
# is for decks outside sign-off.
OSDI := build/model/shim_bias.osdi

.PHONY: model
model: $(OSDI)

$(OSDI): model/shim_bias.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# The model is fitted at every corner and then held against the transistors
# where its fit does not reach: below 1.62 V, 0.15 V and 0.05 V below the
# rail, a sink at 0.2 V and 0.05 V, from 0 V of supply and through trim code
# changes. These runs are
# recorded, not part of CI, and write build/model_checks/checks.txt.
.PHONY: model-checks
model-checks: netlist layout
	signoff sim signoff/shim_bias.toml model -j 2 --samples 0 --out build/model_checks/fit
	tclsh scripts/grid.tcl --checks build/model_checks/fit/spec/model build/model_checks

# ============================================================================
# Datasheet plots
# ============================================================================

# The plots are committed, and each carries a note that it is generated.
# They need gnuplot with its pngcairo terminal (Debian package gnuplot-nox).
.PHONY: plots
plots: netlist layout
	tclsh scripts/plots.tcl

# ============================================================================
# Recorded runs outside CI
# ============================================================================

# The ends of the trim range at every corner and both temperature ends, and
# the function and start-up benches at every crossing of process, supply,
# temperature and passives. Their figures are recorded in the design notes.
.PHONY: range-ends crossings
range-ends: netlist layout
	signoff sim signoff/shim_bias.toml line compliance \
	    --at code=0,31 --at temp=-40,105 --samples 0 --out build/range_ends

crossings: netlist layout
	tclsh scripts/crossings.tcl build/crossings/crossings.toml
	signoff sim build/crossings/crossings.toml function startup --out build/crossings/run

# The model is fitted at every corner by the model bench, then run over the
# full grid of code, temperature, supply and output voltage.
.PHONY: grid
grid: netlist layout
	signoff sim signoff/shim_bias.toml model --samples 0 --out build/grid/fit
	tclsh scripts/grid.tcl build/grid/fit/spec/model build/grid

# ============================================================================
# Tests and sign-off
# ============================================================================

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff
test: check-generated netlist layout unit signoff

unit:
	tclsh tests/all.tcl

# Each configuration runs whole, and the wall time of each run is printed.
signoff: netlist layout
	@test -n "$(CONFIGS)" || { echo "signoff: no configuration in signoff/" >&2; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	    started=$$(date +%s); \
	    signoff run $$config || status=1; \
	    echo "signoff: $$config took $$(( $$(date +%s) - started )) s"; \
	done; exit $$status
