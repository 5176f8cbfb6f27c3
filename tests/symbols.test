# ------------------------------------------------------------------------------
# symbols.test : pin order and use of the xschem symbols
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set library [expr {[info exists env(SYMBOLS_LIBRARY)] ? [file normalize $env(SYMBOLS_LIBRARY)] : [file join $root xschem]}]
set work    [expr {[info exists env(SYMBOLS_WORK)] ? [file normalize $env(SYMBOLS_WORK)] : [file join $root build symbols_test]}]
set xschem  xschem
set top     [file join $root spice hairline_vref.spice]
set leaves  {vref_core vref_startup vref_buf bod_ladder bod_cmp}

# ---- Environment --------------------------------------------------------------

# The kit's xschemrc sources files under $PDK_ROOT/$PDK. A PDK left over from
# another kit stops it before the project's own settings, and xschem then
# writes the .subckt line commented out, so PDK is set here.
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# Runs that start together can exit 1 without a netlist unless ~/.xschem exists.
if {[info exists env(HOME)] && $env(HOME) ne ""} {
    file mkdir [file join $env(HOME) .xschem]
}

file delete -force $work
file mkdir $work

# ---- Readers ------------------------------------------------------------------

proc read_text {path what} {
    if {![file exists $path]} {
        error "no $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "$what $path is empty"
    }
    return $text
}

# Pins of a symbol in file order, as name and direction
proc symbol_pins {path} {
    set text [read_text $path symbol]
    set pins {}
    foreach line [split $text \n] {
        if {![string match "B 5 *" $line]} {
            continue
        }
        if {![regexp {^B 5 \S+ \S+ \S+ \S+ \{(.*)\}$} $line -> props]
            || ![regexp {(?:^|\s)name=(\S+)} $props -> name]
            || ![regexp {(?:^|\s)dir=(\S+)} $props -> direction]} {
            error "$path: cannot read pin line: $line"
        }
        lappend pins $name $direction
    }
    if {[llength $pins] == 0} {
        error "$path has no pins"
    }
    return $pins
}

# Ports of the one .subckt line of a cell, continuation lines included
proc subckt_ports {path cell} {
    set text [read_text $path netlist]
    set lines [split $text \n]
    set found {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {![regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
            continue
        }
        if {![string equal -nocase $name $cell]} {
            continue
        }
        while {[regexp {^\+(.*)$} [lindex $lines $index+1] -> more]} {
            append rest " $more"
            incr index
        }
        set ports {}
        foreach word $rest {
            if {![string match *=* $word]} {
                lappend ports $word
            }
        }
        lappend found $ports
    }
    if {[llength $found] == 0} {
        error "$path has no .subckt $cell line"
    }
    if {[llength $found] > 1} {
        error "$path has [llength $found] .subckt $cell lines"
    }
    return [lindex $found 0]
}

# Ports of the schematic in its own pin order, from the *.PININFO line. Unlike
# the .subckt line, which follows the symbol, it cannot hide a symbol's error.
proc schematic_pins {path} {
    set text [read_text $path netlist]
    if {[regexp -all -line {^\*\.PININFO\s} $text] != 1} {
        error "$path has no single *.PININFO line"
    }
    regexp -line {^\*\.PININFO\s+(.*)$} $text -> info
    set directions {B inout I in O out}
    set pins {}
    foreach word $info {
        if {![regexp {^(\S+):([BIO])$} $word -> name code]} {
            error "$path: cannot read *.PININFO entry $word"
        }
        lappend pins $name [dict get $directions $code]
    }
    return $pins
}

# ---- xschem -------------------------------------------------------------------

# Netlist one schematic with the xschemrc of its folder or of the library.
# Returns the netlist path, or stops with xschem's errors on any failure.
proc netlist {schematic folder {rcfile ""}} {
    global xschem library
    if {$rcfile eq ""} {
        set rcfile [file join $library xschemrc]
    }
    if {[auto_execok $xschem] eq ""} {
        error "$xschem is not on PATH"
    }
    file mkdir $folder
    set name [file rootname [file tail $schematic]]
    set output [file join $folder $name.spice]
    set log [file join $folder $name.log]
    file delete $output $log
    set command [list $xschem -n -s -q -x -l $log --rcfile $rcfile --tcl {set undo_type memory} \
        -o $folder $schematic]
    set status 0
    if {[catch {exec {*}$command </dev/null 2>@1} printed options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$xschem did not run on $schematic: $printed"
        }
        set status [lindex $code 2]
    }

    # xschem prints its errors only to the log
    set errors {}
    if {[file exists $log]} {
        set errors [regexp -all -inline -line {^Error:.*$} [read_text $log log]]
    }
    if {$status != 0 || [llength $errors] > 0} {
        error "$xschem exited $status on $schematic: [join $errors {; }]"
    }
    set text [read_text $output netlist]
    if {[regexp -line {^\*.*IS MISSING.*$} $text line]} {
        error "$output: $line"
    }
    return $output
}

# ---- Checks -------------------------------------------------------------------

# Problems of one leaf symbol against a netlist of the leaf, empty if none
proc leaf_problems {cell symbol netlist} {
    set pins [symbol_pins $symbol]
    set names [dict keys $pins]
    set problems {}
    set ports [subckt_ports $netlist $cell]
    if {$names ne $ports} {
        lappend problems "symbol pins {$names} differ from .subckt ports {$ports}"
    }
    set schematic [schematic_pins $netlist]
    if {$names ne [dict keys $schematic]} {
        lappend problems "symbol pins {$names} differ from schematic pins {[dict keys $schematic]}"
    } elseif {[dict values $pins] ne [dict values $schematic]} {
        lappend problems "symbol directions {[dict values $pins]} differ from schematic {[dict values $schematic]}"
    }
    foreach supply {VDD VSS} {
        if {[dict exists $pins $supply] && [dict get $pins $supply] ne "inout"} {
            lappend problems "$supply is [dict get $pins $supply], not inout"
        }
    }
    return $problems
}

proc top_problems {symbol} {
    global top
    set pins [symbol_pins $symbol]
    set names [dict keys $pins]
    set ports [subckt_ports $top hairline_vref]
    set problems {}
    if {$names ne $ports} {
        lappend problems "symbol pins {$names} differ from .subckt ports {$ports}"
    }
    set expected {VDD inout VSS inout VREF out PG out}
    if {$pins ne $expected} {
        lappend problems "symbol pins {$pins}, expected {$expected}"
    }
    return $problems
}

# Instance lines of a cell in a netlist, as name and nets
proc instances {path cell} {
    set found {}
    foreach line [split [read_text $path netlist] \n] {
        if {[string match {[*.]*} $line] || [llength $line] < 2} {
            continue
        }
        if {[string equal -nocase [lindex $line end] $cell]} {
            lappend found [list [lindex $line 0] [lrange $line 1 end-1]]
        }
    }
    return $found
}

# Copy of a symbol with two pin lines swapped
proc swapped_symbol {source target first second} {
    set lines [split [read_text $source symbol] \n]
    set positions {}
    foreach name [list $first $second] {
        lappend positions [lsearch -glob $lines "B 5 *name=$name dir=*"]
    }
    lassign $positions one two
    if {$one < 0 || $two < 0} {
        error "$source has no pin $first or $second"
    }
    set swapped [lreplace $lines $one $one [lindex $lines $two]]
    set swapped [lreplace $swapped $two $two [lindex $lines $one]]
    set handle [open $target w]
    puts -nonewline $handle [join $swapped \n]
    close $handle
    return $target
}

# Library folder of its own, with the xschemrc, the leaf schematic and a symbol
proc planted_library {folder cell symbol} {
    global library
    file mkdir $folder
    file copy -force [file join $library xschemrc] [file join $library $cell.sch] $folder
    swapped_symbol [file join $library $cell.sym] [file join $folder $cell.sym] {*}$symbol
    return $folder
}

# ---- Generator ----------------------------------------------------------------

test generator-1 {symbols.tcl writes exactly the committed symbols} -body {
    set folder [file join $work generated]
    file mkdir $folder
    exec [info nameofexecutable] [file join $root xschem symbols.tcl] $folder
    set differ {}
    foreach cell [list {*}$leaves hairline_vref] {
        if {[read_text [file join $folder $cell.sym] symbol]
            ne [read_text [file join $library $cell.sym] symbol]} {
            lappend differ $cell
        }
    }
    set differ
} -result {}

# ---- Leaves -------------------------------------------------------------------

set number 0
foreach cell $leaves {
    incr number
    test leaf-$number "$cell: symbol pins and directions match its netlist" -body {
        set output [netlist [file join $library $cell.sch] [file join $work leaves]]
        leaf_problems $cell [file join $library $cell.sym] $output
    } -result {}
}

test leaf-6 {every leaf instance of the top has as many nets as its symbol has pins} -body {
    set short {}
    foreach cell $leaves {
        set count [expr {[llength [symbol_pins [file join $library $cell.sym]]] / 2}]
        set found [instances $top $cell]
        if {[llength $found] == 0} {
            lappend short "$cell not placed"
            continue
        }
        foreach instance $found {
            lassign $instance name nets
            if {[llength $nets] != $count} {
                lappend short "$name has [llength $nets] nets for $count pins"
            }
        }
    }
    set short
} -result {}

# ---- Top ----------------------------------------------------------------------

test top-1 {top symbol pins match spice/hairline_vref.spice} -body {
    top_problems [file join $library hairline_vref.sym]
} -result {}

# The top has no schematic, so its symbol must not open an empty subcircuit
# that would shadow the one the user includes.
test top-2 {top_use.sch places hairline_vref once, wired in port order} -body {
    set output [netlist [file join $here cases symbols top_use.sch] [file join $work use]]
    set found [instances $output hairline_vref]
    list [llength $found] [lindex $found 0 1] \
        [regexp -nocase -line {^\.subckt\s+hairline_vref\M} [read_text $output netlist]]
} -result {1 {VDD_AON VSS_AON VREF_AON PG_AON} 0}

test top-3 {the 5 pF load sits on the net of VREF, the source on VDD and VSS} -body {
    set output [file join $work use top_use.spice]
    set text [read_text $output netlist]
    list [regexp -line {^CLOAD VREF_AON VSS_AON 5p\M} $text] \
        [regexp -line {^VSUPPLY VDD_AON VSS_AON 1\.2$} $text]
} -result {1 1}

# ---- Planted faults -----------------------------------------------------------

# xschem writes the .subckt line in the symbol's pin order, so a swapped
# symbol keeps the .subckt line in agreement and only the schematic's own
# pin order shows the fault.
test planted-1 {vref_buf symbol with INP and VBP swapped} -body {
    set folder [planted_library [file join $work planted_leaf] vref_buf {INP VBP}]
    set output [netlist [file join $folder vref_buf.sch] [file join $folder out] [file join $folder xschemrc]]
    list [subckt_ports $output vref_buf] [leaf_problems vref_buf [file join $folder vref_buf.sym] $output]
} -result {{VDD VSS VBP OUT INP} {{symbol pins {VDD VSS VBP OUT INP} differ from schematic pins {VDD VSS INP OUT VBP}}}}

test planted-2 {top symbol with VREF and PG swapped} -body {
    set folder [file join $work planted_top]
    file mkdir $folder
    top_problems [swapped_symbol [file join $library hairline_vref.sym] \
        [file join $folder hairline_vref.sym] VREF PG]
} -result {{symbol pins {VDD VSS PG VREF} differ from .subckt ports {VDD VSS VREF PG}} {symbol pins {VDD inout VSS inout PG out VREF out}, expected {VDD inout VSS inout VREF out PG out}}}

test planted-3 {the swapped top symbol changes the wiring of top_use.sch} -body {
    set folder [file join $work planted_top]
    file copy -force [file join $library xschemrc] $folder
    set output [netlist [file join $here cases symbols top_use.sch] [file join $folder out] \
        [file join $folder xschemrc]]
    lindex [instances $output hairline_vref] 0 1
} -result {VDD_AON VSS_AON PG_AON VREF_AON}

# ---- Broken inputs ------------------------------------------------------------

proc write_case {name text} {
    global work
    set folder [file join $work broken]
    file mkdir $folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test input-1 {missing netlist} -body {
    subckt_ports [file join $work broken missing.spice] vref_buf
} -returnCodes error -match glob -result "no netlist *missing.spice"

test input-2 {empty netlist} -body {
    subckt_ports [write_case empty.spice ""] vref_buf
} -returnCodes error -match glob -result "netlist *empty.spice is empty"

test input-3 {.subckt line commented out} -body {
    subckt_ports [write_case commented.spice "**.subckt vref_buf VDD VSS INP OUT VBP\n**.ends\n"] vref_buf
} -returnCodes error -match glob -result "*has no .subckt vref_buf line"

test input-4 {no *.PININFO line} -body {
    schematic_pins [write_case no_pininfo.spice ".subckt vref_buf VDD VSS INP OUT VBP\n.ends\n"]
} -returnCodes error -match glob -result "*has no single *.PININFO line"

test input-5 {pin line without a direction} -body {
    symbol_pins [write_case no_direction.sym "B 5 -2.5 -2.5 2.5 2.5 {name=VDD}\n"]
} -returnCodes error -match glob -result "*cannot read pin line*"

test input-6 {symbol without pins} -body {
    symbol_pins [write_case no_pins.sym "v {xschem version=3.4.7 file_version=1.2}\nK {type=subcircuit}\n"]
} -returnCodes error -match glob -result "*has no pins"

test input-7 {xschem missing from PATH} -body {
    set saved $xschem
    set xschem noxschem
    try {
        netlist [file join $library vref_buf.sch] [file join $work broken]
    } finally {
        set xschem $saved
    }
} -returnCodes error -result "noxschem is not on PATH"

test input-8 {a symbol that xschem cannot find stops the netlist} -body {
    set folder [file join $work broken library]
    file mkdir $folder
    set handle [open [file join $folder xschemrc] w]
    puts $handle "source \$env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc"
    close $handle
    netlist [file join $here cases symbols top_use.sch] [file join $folder out] [file join $folder xschemrc]
} -returnCodes error -match glob -result "*exited * on *top_use.sch*"

# ---- Summary ------------------------------------------------------------------

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
cleanupTests
puts "symbols: $passed passed, $failed failed"
exit [expr {$failed > 0}]
