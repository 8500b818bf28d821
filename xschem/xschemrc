# ----------------------------------------------------------------------
# xschemrc  --  Project xschem setup on the SKY130 kit
# ----------------------------------------------------------------------

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}

# The kit rc builds its library path from env(PDK), so pin it to the
# one PDK this project uses.
set env(PDK) sky130A
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
