# runs MAGIC_SCRIPT so that a tcl error ends magic with a non-zero status
if {![info exists env(MAGIC_SCRIPT)] || [catch {source $env(MAGIC_SCRIPT)} message]} {
    puts stderr "magic: [expr {[info exists message] ? $message : "MAGIC_SCRIPT is not set"}]"
    exit 1
}
quit -noprompt
