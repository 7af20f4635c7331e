# Magic drops to its prompt on a script error and would wait there, so every error ends the run.
if {[catch {
    # SET BY make lef
    set gds $::env(LEF_GDS)
    set cell $::env(LEF_CELL)
    set out $::env(LEF_OUT)

    # READ
    drc off
    locking disable
    crashbackups stop
    # Kit cells and PCells keep their layers only when read as they are.
    gds readonly true
    gds read $gds
    if {[cellname list exists $cell] eq 0} {
        error "$gds holds no cell $cell"
    }
    load $cell
    select top cell
    expand

    # WRITE
    file mkdir [file dirname $out]
    file delete -force $out
    lef write $out
    if {![file exists $out]} {
        error "Magic wrote no $out"
    }
} problem]} {
    puts stderr "lef.tcl: $problem"
    exit 1
}
quit -noprompt
