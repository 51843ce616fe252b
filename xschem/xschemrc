# ----------------------------------------------------------------------------
# xschemrc    xschem setup for the shim-bias leaf cells
# ----------------------------------------------------------------------------

# ============================================================================
# PDK
# ============================================================================

if {![info exists env(PDK_ROOT)] ||
    ![file readable $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc]} {
  puts stderr "xschemrc: PDK_ROOT does not hold sky130A"
  exit 1
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# ============================================================================
# Project
# ============================================================================

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# A leaf netlists as a .subckt whose ports follow the pins' sim_pinnumber.
set top_is_subckt 1
