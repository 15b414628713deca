# ==============================================================================
# names.tcl : clock-tree names without brackets before extraction
# ==============================================================================

# Rename clock-tree cells and nets named after din[1], because the SPEF reader
# misses an escaped bracket outside a bus index and leaves those nets
# without parasitics. Keep the nets of ports, which must match their pins.
proc bracketed {name} {
    expr {[string first "\\" $name] < 0 && [regexp {[][]} $name]}
}

set block   [ord::get_db_block]
set renamed 0
foreach inst [$block getInsts] {
    if {[bracketed [$inst getName]]} {
        $inst rename [string map {[ _ ] _} [$inst getName]]
        incr renamed
    }
}
foreach net [$block getNets] {
    if {[llength [$net getBTerms]] == 0 && [bracketed [$net getName]]} {
        $net rename [string map {[ _ ] _} [$net getName]]
        incr renamed
    }
}
puts "names: $renamed clock-tree names without brackets"
