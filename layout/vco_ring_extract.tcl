# Ring oscillator extraction

crashbackups stop
drc off
file mkdir build/layout/extract
cd build/layout/extract
file delete -force vco_ring.ext vco_ring.spice

# Magic exits with 0 after a script error, so a failed step leaves no netlist behind.
if {[catch {
    gds read ../vco_ring.gds
    load vco_ring
    select top cell

    # Extract devices and coupling capacitance, no resistance
    extract do local
    extract no resistance
    extract all

    # Write every finger and capacitor flat
    # lvs sets cthresh to infinity, so cthresh and hierarchy come after it.
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge none
    ext2spice -o vco_ring.spice
} problem]} {
    puts "vco_ring extraction: $problem"
    file delete -force vco_ring.spice
} else {
    puts "vco_ring: wrote build/layout/extract/vco_ring.spice"
}
quit -noprompt
