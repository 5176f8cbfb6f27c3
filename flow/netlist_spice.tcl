# ------------------------------------------------------------------------------
# netlist_spice.tcl : SPICE subcircuit from the routed gate netlist
# ------------------------------------------------------------------------------
#
# Run by flow/run.sh as
#   tclsh flow/netlist_spice.tcl NETLIST OUTPUT [CELL_SPICE]
# NETLIST is the flow's 6_final.v and CELL_SPICE defaults to the kit's
# sg13g2_stdcell.spice, which gives each cell's pin order. Sourced by
# tests/flow.test for its procedures.

namespace eval netspice {
    variable ports      {BOD_OK SU_ACTIVE PG}
    variable supplies   {VDD VSS}
    variable no_logic   {^sg13g2_(fill|decap|tap)}
}

proc netspice::read_file {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ---- Kit cells --------------------------------------------------------------------
# Returns a dict of cell name to its pins, in the order of the kit's .subckt lines.
proc netspice::cell_pins {text} {
    set cells [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} [string trim $line] -> name pins]} {
            dict set cells $name [regexp -all -inline {\S+} $pins]
        }
    }
    if {[dict size $cells] == 0} {
        error "no .subckt lines in the cell SPICE"
    }
    return $cells
}

# ---- Verilog netlist -----------------------------------------------------------------
# A net or instance name in SPICE: an escaped name loses its backslash, and
# bus brackets become underscores.
proc netspice::spice_name {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    return [string map {[ _ ] _ . _} $name]
}

# Parses a flat structural netlist of one module. Returns a dict with the
# module's name, its ports and its instances (name, cell, dict of pin to net).
proc netspice::read_netlist {text} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\(\*.*?\*\)} $text {} text
    regsub -all {//[^\n]*} $text {} text

    if {![regexp {module\s+(\S+)\s*\(([^)]*)\)\s*;(.*)endmodule} $text -> module port_list body]} {
        error "no module in the netlist"
    }
    if {[string first "module" $body] >= 0} {
        error "netlist holds more than one module"
    }
    set ports [lmap port [split $port_list ,] {netspice::spice_name $port}]

    set instances {}
    foreach statement [split $body \;] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq {}} {
            continue
        }
        set keyword [lindex [split $statement] 0]
        if {$keyword in {input output inout wire}} {
            continue
        }
        if {$keyword eq "assign"} {
            error "assign statements are not converted: '$statement'"
        }
        if {![regexp {^(\S+) (\\\S+ |\S+) ?\((.*)\)$} $statement -> cell instance connections]} {
            error "unparsed statement '$statement'"
        }
        set pins [dict create]
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $connections] {
            if {$net eq {}} {
                error "pin $pin of $instance is not connected"
            }
            if {[regexp {^[0-9]*'[bh]} $net]} {
                error "pin $pin of $instance is tied to a constant ($net)"
            }
            dict set pins $pin [netspice::spice_name $net]
        }
        lappend instances [list [netspice::spice_name $instance] $cell $pins]
    }
    return [dict create module $module ports $ports instances $instances]
}

# ---- SPICE ---------------------------------------------------------------------------
# Returns the subcircuit text. Cells without logic (fill, decap, tap) are
# left out. Every other cell must be in the kit with exactly the pins that the
# netlist connects, apart from the supplies, which go to VDD and VSS.
proc netspice::subcircuit {netlist cells source} {
    variable ports
    variable supplies
    variable no_logic

    if {[lsort [dict get $netlist ports]] ne [lsort $ports]} {
        error "module ports are [dict get $netlist ports], expected $ports"
    }

    set rows {}
    set skipped 0
    foreach instance [lsort -index 0 [dict get $netlist instances]] {
        lassign $instance name cell pins
        if {[regexp $no_logic $cell]} {
            incr skipped
            continue
        }
        if {![dict exists $cells $cell]} {
            error "cell $cell of $name is not in the kit's cell SPICE"
        }
        set nodes {}
        foreach pin [dict get $cells $cell] {
            if {$pin in $supplies} {
                lappend nodes $pin
            } elseif {[dict exists $pins $pin]} {
                lappend nodes [dict get $pins $pin]
            } else {
                error "pin $pin of $name ($cell) is not connected"
            }
        }
        foreach pin [dict keys $pins] {
            if {$pin ni [dict get $cells $cell]} {
                error "$name ($cell) has no pin $pin in the kit"
            }
        }
        lappend rows [list x$name $nodes $cell]
    }
    if {[llength $rows] == 0} {
        error "no logic cell in the netlist"
    }

    set width 0
    foreach row $rows {
        set width [expr {max($width, [string length [lindex $row 0]])}]
    }
    set lines [list \
        "* pg_logic.spice : generated by flow/netlist_spice.tcl from $source" \
        "* sg13g2 standard cells, pins in the order of the kit's cell SPICE. Fill," \
        "* decap and tap cells carry no logic and are not instanced ($skipped in the netlist)." \
        "" \
        ".subckt pg_logic [join [concat $ports $supplies]]"]
    foreach row $rows {
        lassign $row name nodes cell
        lappend lines [format "%-*s %s %s" $width $name [join $nodes] $cell]
    }
    lappend lines ".ends pg_logic"
    return [join $lines \n]\n
}

proc netspice::main {arguments} {
    global env
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        error "usage: tclsh flow/netlist_spice.tcl NETLIST OUTPUT \[CELL_SPICE\]"
    }
    lassign $arguments netlist_path output cell_path
    if {$cell_path eq {}} {
        if {![info exists env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        set cell_path [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    }
    set netlist [netspice::read_netlist [netspice::read_file $netlist_path]]
    set cells   [netspice::cell_pins [netspice::read_file $cell_path]]
    set text    [netspice::subcircuit $netlist $cells "the flow's [file tail $netlist_path]"]

    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {netspice::main $argv} message]} {
        puts stderr "netlist_spice: $message"
        exit 1
    }
}
