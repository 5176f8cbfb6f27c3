# ------------------------------------------------------------------------------
# review_runs.test : known answers for the supply-event record
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
source [file join $root bench review_runs.tcl]

set scratch [makeDirectory review_runs_scratch]

# One run folder of bench events as signoff sim leaves it, with its post.log
# or run.log holding the given text.
proc event_run {out corner event log text} {
    set folder [file join $out $corner spec events ${corner}_event_$event.0]
    file mkdir $folder
    set handle [open [file join $folder $log] w]
    puts $handle $text
    close $handle
}

proc event_figures {out corner event error_mv} {
    event_run $out $corner $event post.log \
        "vref_error_pg_high_mv = $error_mv\npg_rises = 1\npg_final_frac = 0.99998"
}

# Two corners: tt with events 1 to 3 measured (13.5, 2 and 13 mV), 4 failed in
# its post, 5 and 6 in ngspice, the rest never run; ss with no run at all.
proc event_runs {} {
    global scratch
    set out [file join $scratch events]
    file delete -force $out
    event_figures $out tt_1p20V_27C 1 13.5
    event_figures $out tt_1p20V_27C 2 2.0
    event_figures $out tt_1p20V_27C 3 13.0
    event_run $out tt_1p20V_27C 4 post.log "measure events: PG never rose"
    event_run $out tt_1p20V_27C 5 run.log "Circuit: events\nError: no falling trip for this supply"
    event_run $out tt_1p20V_27C 6 run.log "doAnalyses: TRAN:  Timestep too small; time = 0.015"
    return $out
}

proc row {lines corner event} {
    return [lsearch -inline -regexp $lines "^$corner +$event "]
}

# ---- Table --------------------------------------------------------------------

test events-1 {every case is listed, measured against 13 mV} -body {
    set lines [event_lines [event_runs] {tt_1p20V_27C ss_1p08V_0C} {1 2 3 4 5 6}]
    list [llength [lsearch -all -regexp $lines {^(tt|ss)_}]] \
        [regexp {dip to 0 V for 10 µs +13.50 +1 +1.000 +missed$} [row $lines tt_1p20V_27C 1]] \
        [regexp {dip to 0 V for 100 µs +2.00 +1 +1.000 +met$} [row $lines tt_1p20V_27C 2]] \
        [regexp {dip to 0 V for 1 ms +13.00 +1 +1.000 +met$} [row $lines tt_1p20V_27C 3]]
} -result {12 1 1 1}

test events-2 {a case without a figure keeps its row and the reason from its log} -body {
    set lines [event_lines [event_runs] {tt_1p20V_27C ss_1p08V_0C} {1 4 5 6 7}]
    list [regexp {no figure +measure events: PG never rose$} [row $lines tt_1p20V_27C 4]] \
        [regexp {no figure +Error: no falling trip for this supply$} [row $lines tt_1p20V_27C 5]] \
        [regexp {no figure +doAnalyses: TRAN:  Timestep too small; time = 0.015$} [row $lines tt_1p20V_27C 6]] \
        [regexp {no figure +no run \(see .*tt_1p20V_27C.log\)$} [row $lines tt_1p20V_27C 7]] \
        [regexp {dip to 0 V for 10 µs +no figure} [row $lines ss_1p08V_0C 1]]
} -result {1 1 1 1 1}

test events-3 {the worst six put unmeasured cases first, then the largest errors} -body {
    set out [event_runs]
    event_figures $out tt_1p20V_27C 21 0.4
    event_figures $out tt_1p20V_27C 24 7.25
    set lines [event_lines $out {tt_1p20V_27C} {1 2 3 4 5 21 24}]
    lindex $lines end
} -result {Worst six at tt_1p20V_27C: events 4 (no figure), 5 (no figure), 1, 3, 24, 2}

test events-4 {events in words, from the deck's table} -body {
    lmap event {1 8 10 15 20 21 24} { event_words $event }
} -result {{dip to 0 V for 10 µs} {dip to 0.3 V for 10 ms} {dip to 0.6 V for 100 µs} {dip to 15 mV under the falling trip for 1 ms} {dip to 30 mV over the falling trip for 10 ms} {switched off for 10 µs} {switched off for 10 ms}}

# ---- Document -----------------------------------------------------------------

test events-5 {the block goes between its markers under its command and commit} -body {
    set doc [file join $scratch review.rst]
    set handle [open $doc w]
    puts $handle "Text before.\n\n.. supply-events-begin\n\nold\n\n.. supply-events-end\n\nText after."
    close $handle
    cd $root
    write_block $doc supply-events "make supply-events" {"Corner  Event" "tt      1"}
    set handle [open $doc r]
    set text [read $handle]
    close $handle
    list [regexp {\.\. supply-events-begin\n\nWritten by `make supply-events` on commit [0-9a-f]+( with changes not yet committed)?\.\n\n::\n\n  Corner  Event\n  tt      1\n\n\.\. supply-events-end\n\nText after\.} $text] \
        [string match "Text before.*" $text] [string match "*old*" $text]
} -result {1 1 0}

test events-6 {a document without the markers fails} -body {
    set doc [file join $scratch plain.rst]
    set handle [open $doc w]
    puts $handle "No markers here."
    close $handle
    write_block $doc supply-events "make supply-events" {line}
} -returnCodes error -match glob -result {*needs the lines '.. supply-events-begin' and '.. supply-events-end'}

# failures of these known-answer tests fail the build
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
