# magic -dnull -noconsole -rcfile MAGICRC layout/make.tcl, with CELL and OUT set
set here [file dirname [info script]]
source [file join $here draw.tcl]
drc off
if {[catch {
    source [file join $here cells $::env(CELL).tcl]
    drt::finish $::env(OUT)
} message]} {
    puts stderr "layout of $::env(CELL) failed: $message\n$::errorInfo"
    quit -noprompt
    exit 1
}
quit -noprompt
