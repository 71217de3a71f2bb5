# Capacitance-only extraction of the drawn cells for simulation, run by `make pex`
# (ota1 and integrator1 unless CELLS names others).
# Parallel fingers of one device are merged into one instance with a multiplier, which
# simulates the same circuit with a fraction of the device evaluations. Coupling below
# 0.1 fF is left out: it is 1.4 % of the capacitance and half of the capacitors.

crashbackups stop
# the flattened cells' .ext files go beside the netlists, not in the working folder
cd $env(OUT)
drc off
gds read $env(GDS)
# CELLS names the cells to extract, ota1 and integrator1 unless given
set cells {ota1 integrator1}
if {[info exists env(CELLS)]} {
    set cells $env(CELLS)
}
foreach cell $cells {
    load $cell
    select top cell
    expand
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice merge aggressive
    ext2spice cthresh 0.1
    ext2spice -o $env(OUT)/${cell}.magic.spice
}
quit -noprompt
