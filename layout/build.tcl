# ------------------------------------------------------------------------------
# build.tcl : runs one layout script in Magic, exits 1 on error
# ------------------------------------------------------------------------------

# Magic ends with status 0 after an error in its startup script, so the
# script is sourced here and any error is turned into exit status 1.
if {![info exists env(LAYOUT_SCRIPT)]} {
    puts stderr "build.tcl: LAYOUT_SCRIPT is not set"
    exit 1
}
if {[catch {source $env(LAYOUT_SCRIPT)} message]} {
    puts stderr "build.tcl: $env(LAYOUT_SCRIPT) failed: $message"
    puts stderr $errorInfo
    exit 1
}
exit 0
