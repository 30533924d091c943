# ============================================================================
# tislope_integrator_extract.tcl    capacitance extraction of the drawn core
# ============================================================================

# Run from the project root after tislope_integrator.tcl:
# magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/tislope_integrator_extract.tcl
# Writes build/layout/tislope_integrator.ext.spice from a flattened copy of
# the core, a transistor a finger, with every wiring capacitance kept.
# Extracting the flat copy gives each net the whole junction of its
# diffusion, which a hierarchical extraction splits short between the
# device cells. scripts/merge_fingers.py then writes the fingers of each
# device as one instance, under the core's name, for the testbenches.

cd build/layout
load tislope_integrator
flatten tislope_integrator_flat
load tislope_integrator_flat
select top cell
extract no resistance
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge none
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o tislope_integrator.ext.spice
quit -noprompt
