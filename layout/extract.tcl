# ---------------------------------------------------------------------------
# extract.tcl    Capacitance-only extraction of a built block
# ---------------------------------------------------------------------------

# Run by Magic in the block's build folder with the block's name in the
# environment (BLOCK). It reads the block's GDS and writes BLOCK.flat.spice,
# one device a finger, for layout/reduce.tcl.

crashbackups stop
drc off

# The device subcells are flattened as the GDS is read, because a resistor whose
# marker layers the block paints over a generated subcell is a device only
# where both lie in one cell.
set block $env(BLOCK)
foreach pattern {sg13_hv_* rppd_* rhigh_* cap_cmim_*} {gds flatglob $pattern}
gds read $block.gds
if {[cellname list exists $block] eq 0} {
    puts stderr "extract: $block.gds holds no cell $block"
    quit -noprompt
}
load $block
select top cell
expand

# flat netlist, coupling capacitance kept down to zero
extract do local
extract do aliases
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $block.flat.spice

puts "extract: wrote $block.flat.spice"
quit -noprompt
