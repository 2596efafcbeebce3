# ----------------------------------------------------------------------
#  xschemrc              project setup on top of the SKY130 kit
# ----------------------------------------------------------------------

# Kit location
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set"
  exit 1
}
if {![info exists env(PDK)] || $env(PDK) eq {}} {
  set env(PDK) sky130A
}
set kit_rcfile $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
if {![file readable $kit_rcfile]} {
  puts stderr "xschemrc: kit rcfile not found ($kit_rcfile)"
  exit 1
}

# Kit setup
source $kit_rcfile

# Project symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
