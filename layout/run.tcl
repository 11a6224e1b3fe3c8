# One layout script in Magic's batch mode; a Tcl error must fail the build
if {[catch {source $env(LAYOUT_SCRIPT)} message]} {
    puts stderr "$env(LAYOUT_SCRIPT): $message"
    exit 1
}
quit -noprompt
