package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root char ngspice.tcl]
set scratch [scratch_folder ngspice]
set cases [file join $root tests cases ngspice]

proc divider {name ratio} {
    return "* divider $name\nv1 top 0 1\nr1 top out [expr {1 - $ratio}]k\nr2 out 0 ${ratio}k\n.control\nop\nlet ratio = v(out)\nprint ratio\n.endc\n.end\n"
}

proc ratio {log} {
    format %.3f [hebal::ngspice::figure [hebal::ngspice::values $log] ratio]
}

proc case {name figures} {
    set path [file join $::cases $name.sp]
    hebal::ngspice::measure $path [file join $::scratch case $name] $figures
}

# a stand-in for ngspice that prints a figure and exits with the given status
proc stand_in {status} {
    set folder [file join $::scratch bin-$status]
    file mkdir $folder
    set path [file join $folder ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh\necho 'ratio = 2.5e-01'\nexit $status"
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

# parallel runs

test ngspice-all-1 {the logs come back in the order of the jobs} -body {
    set jobs {}
    foreach name {a b c d} ratio {0.2 0.4 0.6 0.8} {
        lappend jobs [list [divider $name $ratio] [file join $scratch order $name] ratio]
    }
    lmap log [hebal::ngspice::run_all $jobs 3] {ratio $log}
} -result {0.200 0.400 0.600 0.800}

test ngspice-all-2 {a failing deck fails the batch by name after the others have run} -body {
    set jobs [list [list [divider a 0.5] [file join $scratch fail a] ratio] \
        [list "* broken\nx1 top 0 nosuchcell\n.end\n" [file join $scratch fail b] ratio] \
        [list [divider c 0.25] [file join $scratch fail c] ratio]]
    set status [catch {hebal::ngspice::run_all $jobs 1} message]
    set finished [file exists [file join $scratch fail c deck.log]]
    list $status [string match "ngspice failed on *fail/b/deck.sp: *" $message] $finished
} -result {1 1 1}

test ngspice-all-3 {no workers fail} -body {
    hebal::ngspice::run_all [list [list [divider a 0.5] [file join $scratch none a] ratio]] 0
} -returnCodes error -result {run_all: 0 workers}

test ngspice-all-4 {a log left from an earlier run in the folder is not judged} -body {
    set folder [file join $scratch stale]
    hebal::ngspice::run [divider a 0.5] $folder ratio
    catch {hebal::ngspice::run "* broken\nx1 top 0 nosuchcell\n.end\n" $folder ratio} message
    string match "ngspice failed on *stale/deck.sp: *nosuchcell*" $message
} -result 1

# start-up

test ngspice-start-1 {every run has one thread} -body {
    set text "* threads\nr1 a 0 1k\n.control\nlet threads = \$num_threads\nop\nprint threads\n.endc\n.end\n"
    hebal::ngspice::figure [hebal::ngspice::values [hebal::ngspice::run $text [file join $scratch threads] threads]] threads
} -result 1.0

proc kit_deck {title corner temp devices figures} {
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    join [list "* $title" ".lib $models $corner" ".temp $temp" {*}$devices ".control" "op" {*}$figures ".endc" ".end"] \n
}

# Without HSPICE compatibility the two fingers take the bin of 0.84 um and draw 8.11 nA against 13.65 nA at 25 C.
# Without ng_nomodcheck the BSIM check stops the hvt run with "Fatal: Dsub = -0.0586198 is negative".
set kit_decks [list \
    [list [kit_deck "fingers against parallel devices" tt 25 \
        {"vd d 0 0.5" "vg g 0 0.5" "vd2 d2 0 0.5" "xa d g 0 0 sky130_fd_pr__nfet_01v8 w=0.84 nf=2 l=0.15"
            "xb d2 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2"} \
        {"let fingers = -i(vd)" "let parallel = -i(vd2)" "print fingers parallel"}] \
        [file join $scratch fingers] {fingers parallel}] \
    [list [kit_deck "bin that fails the BSIM check" ss -40 \
        {"vp dp 0 -0.5" "xc dp dp 0 0 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5"} \
        {"let current = i(vp)" "print current"}] \
        [file join $scratch check] current]]
set kit_status [catch {hebal::ngspice::run_all $kit_decks 2} kit_logs]

test ngspice-start-2 {a two-finger device draws what two devices of its finger width draw} -body {
    if {$kit_status} {
        error $kit_logs
    }
    set values [hebal::ngspice::values [lindex $kit_logs 0]]
    set ratio [expr {[hebal::ngspice::figure $values fingers] / [hebal::ngspice::figure $values parallel]}]
    expr {abs($ratio - 1) < 0.001 ? "ok" : "fingers draw $ratio times the parallel devices"}
} -result ok

test ngspice-start-3 {a bin of the kit that fails the BSIM check runs} -body {
    if {$kit_status} {
        error $kit_logs
    }
    expr {[hebal::ngspice::figure [hebal::ngspice::values [lindex $kit_logs 1]] current] > 0}
} -result 1

# the messages of a failed run, each printed by ngspice 45 for a committed deck

test ngspice-deck-good {a deck that prints its figure passes} -body {
    format %.3f [hebal::ngspice::figure [case divider ratio] ratio]
} -result 0.250

test ngspice-deck-missing-model {a missing model fails and names the deck} -body {
    case missing_model current
} -returnCodes error -match glob -result "ngspice failed on $cases/missing_model.sp: warning, can't find model 'nosuch_fet' from line (log *)"

test ngspice-deck-failed-measure {a failed measure fails though the asked figure is printed} -body {
    case never_crosses early
} -returnCodes error -match glob -result "ngspice failed on $cases/never_crosses.sp: Error: measure  late  when(WHEN) : out of interval (log *)"

test ngspice-deck-undefined-parameter {an undefined parameter fails and names the deck} -body {
    case undefined_parameter current
} -returnCodes error -match glob -result "ngspice failed on $cases/undefined_parameter.sp: Undefined parameter \\\[rload\\\] (log *)"

test ngspice-deck-timestep {a timestep too small fails and names the deck} -body {
    case timestep_too_small high
} -returnCodes error -match glob -result "ngspice failed on $cases/timestep_too_small.sp: doAnalyses: TRAN:  Timestep too small;*"

test ngspice-deck-too-few-nodes {a subcircuit called with too few nodes fails} -body {
    case too_few_nodes half
} -returnCodes error -match glob -result "ngspice failed on $cases/too_few_nodes.sp: Too few parameters for subcircuit type \"divider\" (instance: xx1) (log *)"

test ngspice-deck-too-many-nodes {a subcircuit called with too many nodes fails} -body {
    case too_many_nodes half
} -returnCodes error -match glob -result "ngspice failed on $cases/too_many_nodes.sp: Too many parameters for subcircuit type \"divider\" (instance: xx1) (log *)"

test ngspice-deck-missing-include {a missing include file fails and names the deck} -body {
    case missing_include current
} -returnCodes error -match glob -result "ngspice failed on $cases/missing_include.sp: Error: Could not find include file nosuch_cells.spice (log *)"

test ngspice-deck-misspelled-command {a control command that ngspice does not know fails} -body {
    case misspelled_command current
} -returnCodes error -match glob -result "ngspice failed on $cases/misspelled_command.sp: mesure: no such command available in ngspice (log *)"

test ngspice-deck-missing-vector {an expression on a missing vector fails though the exit status is 0} -body {
    case missing_vector current
} -returnCodes error -match glob -result "ngspice failed on $cases/missing_vector.sp: Error: RHS \"2 \\* v(nosuch)\" invalid (log *)"

test ngspice-deck-figure-absent {a run that prints none of the asked figures fails on a clean log} -body {
    case divider voltage
} -returnCodes error -match glob -result "ngspice failed on $cases/divider.sp: the log prints no voltage (log *)"

test ngspice-deck-figure-one-absent {a run that prints one asked figure of two fails} -body {
    case divider {ratio voltage}
} -returnCodes error -match glob -result "ngspice failed on $cases/divider.sp: the log prints no voltage (log *)"

test ngspice-deck-no-figure {a caller that asks for no figure fails} -body {
    case divider {}
} -returnCodes error -match glob -result "ngspice failed on $cases/divider.sp: the caller asks for no figure (log *)"

test ngspice-deck-missing {a deck that does not exist fails} -body {
    hebal::ngspice::measure [file join $cases nosuch.sp] [file join $scratch nosuch] ratio
} -returnCodes error -match glob -result {couldn't open *nosuch.sp*}

# measure windows of a deck, refused before ngspice runs

# Run a case deck with ngspice 45 directly, without the runner's refusal, and return its log.
proc direct {name} {
    set text [hebal::ngspice::deck [file join $::cases $name.sp]]
    lassign [hebal::ngspice::prepare $text [file join $::scratch direct $name]] path
    exec ngspice -b $path 2>@1
}

test ngspice-window-max-direct {ngspice 45 prints 0 for a max measure past the end, and its log passes the rule on a log} -body {
    set log [direct past_max]
    set values [hebal::ngspice::values $log]
    list [hebal::ngspice::check $log 0 {final peak}] [format %.3f [hebal::ngspice::figure $values final]] \
        [hebal::ngspice::figure $values peak]
} -result {{} 1.000 0.0}

test ngspice-window-integ-direct {ngspice 45 clips an integ measure past the end to the stop time, and its log passes the rule on a log} -body {
    set log [direct past_integ]
    set values [hebal::ngspice::values $log]
    if {![regexp -line {^charge\s*=\s*\S+\s+from=\s*\S+\s+to=\s*(\S+)} $log -> to]} {
        error "the log prints no window of charge"
    }
    list [hebal::ngspice::check $log 0 {charge charge_to_stop}] [format %g $to] \
        [expr {[hebal::ngspice::figure $values charge] == [hebal::ngspice::figure $values charge_to_stop]}]
} -result {{} 2e-08 1}

test ngspice-window-max-past {a max measure past the end is refused and names the deck and the measure} -body {
    case past_max {final peak}
} -returnCodes error -result "ngspice not run on $cases/past_max.sp: measure peak: from=25n (2.5e-08 s) is past the stop time 20n (2e-08 s) of the transient analysis"

test ngspice-window-integ-past {an integ measure that ends 1 ns past the end is refused} -body {
    case past_integ {charge charge_to_stop}
} -returnCodes error -result "ngspice not run on $cases/past_integ.sp: measure charge: to=21n (2.1e-08 s) is past the stop time 20n (2e-08 s) of the transient analysis"

test ngspice-window-at-past {a find at a time past the end is refused before ngspice reports it} -body {
    case failed_measure early
} -returnCodes error -result "ngspice not run on $cases/failed_measure.sp: measure late: at=50n (5e-08 s) is past the stop time 20n (2e-08 s) of the transient analysis"

# v(b) follows a ramp of 1 V in 38 ns through 1 ns, so it is 17/38 V at 20 ns, and 1 pF takes 10/38 pC from 10 to 20 ns.
test ngspice-window-inside {windows that end at the stop time, given by a parameter, run and measure} -body {
    set values [case inside {peak charge}]
    list [format %.3f [hebal::ngspice::figure $values peak]] [format %.3f [expr {[hebal::ngspice::figure $values charge] * 1e12}]]
} -result {0.447 -0.263}

test ngspice-window-unevaluable {a window that closes at a control variable is refused} -body {
    case unevaluable_time {settle charge}
} -returnCodes error -result "ngspice not run on $cases/unevaluable_time.sp: measure charge: cannot evaluate to=\$&finish: a control command takes a number"

test ngspice-window-no-transient {a transient measure in a deck without a transient analysis is refused} -body {
    case no_transient ratio
} -returnCodes error -result "ngspice not run on $cases/no_transient.sp: measure ratio: no transient analysis comes before it in .control"

test ngspice-window-batch {a refused deck fails its batch before any deck runs} -body {
    set past [hebal::ngspice::deck [file join $cases past_max.sp]]
    set jobs [list [list [divider a 0.5] [file join $scratch refused a] ratio] [list $past [file join $scratch refused b] peak]]
    set status [catch {hebal::ngspice::run_all $jobs 2} message]
    list $status [string match "ngspice not run on *refused/b/deck.sp: measure peak: *" $message] \
        [file exists [file join $scratch refused a deck.log]]
} -result {1 1 0}

# the window rule on a deck

proc windows {lines} {
    hebal::ngspice::windows "* windows\n[join $lines \n]\n.end\n"
}

test ngspice-windows-boundary {a window that ends at the stop time is inside} -body {
    windows {".tran 0.1n 20n" ".meas tran m max v(b) from=10n to=20n"}
} -result {}

test ngspice-windows-just-past {a window that ends one part in 10^6 past the stop time is refused} -body {
    windows {".tran 0.1n 20n" ".meas tran m max v(b) from=10n to=20.00002n"}
} -result {{measure m: to=20.00002n (2.000002e-08 s) is past the stop time 20n (2e-08 s) of the transient analysis}}

test ngspice-windows-rounding {equal times written in other units are inside in both orders} -body {
    list [windows {".tran 0.1n 0.02u" ".meas tran m max v(b) from=10n to=20n"}] \
        [windows {".tran 0.1n 20n" ".meas tran m max v(b) from=10n to=0.02u"}]
} -result {{} {}}

test ngspice-windows-keywords {at, td, from and to are each read in any case, in control commands too} -body {
    windows {".control" "tran 0.1n 20n" "meas tran a find v(b) AT=21n" "meas tran b when v(b)=0.5 Td = 22n"
        "measure tran c max v(b) FROM=23n to=24n" ".endc"}
} -result {{measure a: AT=21n (2.1e-08 s) is past the stop time 20n (2e-08 s) of the transient analysis} {measure b: Td=22n (2.2e-08 s) is past the stop time 20n (2e-08 s) of the transient analysis} {measure c: FROM=23n (2.3e-08 s) is past the stop time 20n (2e-08 s) of the transient analysis} {measure c: to=24n (2.4e-08 s) is past the stop time 20n (2e-08 s) of the transient analysis}}

test ngspice-windows-suffixes {scale factors are read in any case and with unit letters} -body {
    windows {".tran 0.1NS 0.02Us" ".meas tran a find v(b) at=20000ps" ".meas tran b find v(b) at=2E-8"
        ".meas tran c find v(b) at=0.00002MSEC" ".meas tran d find v(b) at=.02u" ".meas tran e find v(b) at=20.1n"}
} -result {{measure e: at=20.1n (2.01e-08 s) is past the stop time 0.02Us (2e-08 s) of the transient analysis}}

test ngspice-windows-parameters {parameters and their expressions in braces and quotes are evaluated} -body {
    windows {".param tstop=20n half={tstop / 2} late='half*2 + 1p'" ".tran 0.1n {tstop}"
        ".meas tran a find v(b) at=half" ".meas tran b find v(b) at={(half + 5n) * 2 - 10n}" ".meas tran c max v(b) from=half to='late'"}
} -result {{measure c: to='late' (2.0001e-08 s) is past the stop time {tstop} (2e-08 s) of the transient analysis}}

test ngspice-windows-last-parameter {the last definition of a parameter counts, as in ngspice} -body {
    windows {".param tstop=10n" ".tran 0.1n {tstop}" ".meas tran a find v(b) at=25n" ".param tstop=30n"}
} -result {}

test ngspice-windows-continuation {a measure continued on + lines is read whole} -body {
    windows {".tran 0.1n 20n" ".meas tran m max v(b)" "+ from=10n" "* a comment between" "+ to=30n"}
} -result {{measure m: to=30n (3e-08 s) is past the stop time 20n (2e-08 s) of the transient analysis}}

test ngspice-windows-ignored {comments, measures of other analyses and decks without measures are not judged} -body {
    list [windows {"* .meas tran m find v(b) at=50n" ".dc v1 0 1 0.1" ".meas dc m find v(b) at=5"}] \
        [windows {".control" "tran 0.1n \$&stop" "op" ".endc"}]
} -result {{} {}}

test ngspice-windows-undefined {an undefined parameter fails} -body {
    windows {".tran 0.1n 20n" ".meas tran m find v(b) at={tlate}"}
} -result {{measure m: cannot evaluate at={tlate}: no parameter tlate}}

test ngspice-windows-subcircuit {a parameter of a subcircuit is not the deck's} -body {
    windows {".subckt s a b" ".param tlocal=5n" "r1 a b 1k" ".ends" ".tran 0.1n 20n" ".meas tran m find v(b) at=tlocal"}
} -result {{measure m: cannot evaluate at=tlocal: no parameter tlocal}}

test ngspice-windows-control-parameter {a control command with a parameter fails, since ngspice reads none there} -body {
    windows {".param t1=5n" ".control" "tran 0.1n 20n" "meas tran m find v(b) at=t1" ".endc"}
} -result {{measure m: cannot evaluate at=t1: a control command takes a number}}

test ngspice-windows-cycle {a parameter that refers to itself fails} -body {
    windows {".param a={b} b={a + 1n}" ".tran 0.1n 20n" ".meas tran m find v(b) at=a"}
} -result {{measure m: cannot evaluate at=a: parameter a refers to itself}}

test ngspice-windows-function {a function fails} -body {
    windows {".tran 0.1n 20n" ".meas tran m find v(b) at={max(1n, 2n)}"}
} -result {{measure m: cannot evaluate at={max(1n, 2n)}: the runner evaluates no function, such as max in 'max(1n, 2n)'}}

test ngspice-windows-scale {a scale that the runner does not know, or mil, fails} -body {
    windows {".tran 0.1n 20n" ".meas tran a find v(b) at=5a" ".meas tran b find v(b) at=1mil"}
} -result {{measure a: cannot evaluate at=5a: 5a has no scale factor that the runner knows} {measure b: cannot evaluate at=1mil: the scale of 1mil is ambiguous}}

test ngspice-windows-garbled {a garbled time or .param line fails} -body {
    windows {".param t1=1n+ 2n" ".tran 0.1n 20n" ".meas tran a find v(b) at=t1" ".meas tran b find v(b) at='t2" ".meas tran c find v(b) at={1n/0}"}
} -result {{measure a: cannot evaluate at=t1: the .param line of t1 does not parse} {measure b: cannot evaluate at='t2: it is neither a number, a parameter nor an expression} {measure c: cannot evaluate at={1n/0}: '1n/0' has no finite value}}

test ngspice-windows-stop {a stop time that cannot be evaluated fails} -body {
    windows {".tran 0.1n {tstop}" ".meas tran m find v(b) at=5n"}
} -result {{measure m: cannot evaluate the stop time '{tstop}' of the transient analysis: no parameter tstop}}

test ngspice-windows-two-analyses {a measure in a deck of two transient analyses fails} -body {
    windows {".tran 0.1n 20n" ".meas tran m find v(b) at=5n" ".control" "tran 0.1n 30n" ".endc"}
} -result {{measure m: the deck has 2 transient analyses, not one}}

test ngspice-windows-control-sequence {measures after each of two control analyses are judged against the one before them} -body {
    windows {".control" "tran 0.1n 20n" "meas tran a find v(b) at=15n" "meas tran b max v(b) from=12n to=18n"
        "tran 0.1n 10n" "meas tran c find v(b) at=5n" "meas tran d max v(b) from=2n to=8n" ".endc"}
} -result {}

test ngspice-windows-control-shorter {a measure past a shorter second analysis is refused though it lies inside the first} -body {
    windows {".control" "tran 0.1n 20n" "tran 0.1n 10n" "meas tran m find v(b) at=15n" ".endc"}
} -result {{measure m: at=15n (1.5e-08 s) is past the stop time 10n (1e-08 s) of the transient analysis}}

test ngspice-windows-control-longer {a measure past the first analysis passes after a longer second one} -body {
    windows {".control" "tran 0.1n 10n" "tran 0.1n 20n" "meas tran m find v(b) at=15n" ".endc"}
} -result {}

test ngspice-windows-control-before {a control measure before any control analysis is refused} -body {
    windows {".control" "meas tran m find v(b) at=5n" "tran 0.1n 20n" ".endc"}
} -result {{measure m: no transient analysis comes before it in .control}}

test ngspice-windows-control-boundary {a measure at the stop time of the analysis before it passes, and one part in 10^6 past is refused} -body {
    windows {".control" "tran 0.1n 20n" "tran 0.1n 10n" "meas tran a find v(b) at=10n" "meas tran b find v(b) at=10.00001n"
        ".endc"}
} -result {{measure b: at=10.00001n (1.000001e-08 s) is past the stop time 10n (1e-08 s) of the transient analysis}}

# exit status

test ngspice-status-1 {a non-zero exit status fails a log that prints its figure} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [stand_in 3]:$saved
} -body {
    hebal::ngspice::run [divider a 0.25] [file join $scratch status3] ratio
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -match glob -result {ngspice failed on *status3/deck.sp: exit status 3 (log *)}

test ngspice-status-2 {the stand-in passes with exit status 0} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [stand_in 0]:$saved
} -body {
    ratio [hebal::ngspice::run [divider a 0.25] [file join $scratch status0] ratio]
} -cleanup {
    set ::env(PATH) $saved
} -result 0.250

test ngspice-status-3 {a missing ngspice fails} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [file join $scratch empty]:/usr/bin:/bin
    file mkdir [file join $scratch empty]
} -body {
    if {[auto_execok ngspice] ne ""} {
        error "ngspice is in /usr/bin or /bin, so this case cannot hide it"
    }
    hebal::ngspice::run [divider a 0.25] [file join $scratch absent] ratio
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -match glob -result {ngspice failed on *absent/deck.sp: exit status 127 (log *)}

# the rule on a log

set clean "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nratio = 2.500000e-01\n"

test ngspice-check-clean {a clean log with its figure and status 0 has no problem} -body {
    hebal::ngspice::check $clean 0 ratio
} -result {}

test ngspice-check-order {a message comes before the exit status, and the status before a missing figure} -body {
    hebal::ngspice::check "Error: unknown subckt: x1 top 0 nosuchcell\n" 1 ratio
} -result {{Error: unknown subckt: x1 top 0 nosuchcell} {exit status 1} {the log prints no ratio}}

test ngspice-check-log-order {messages come in the order of the log, whichever pattern finds them} -body {
    list [lindex [hebal::ngspice::check "Undefined parameter \[x\]\nError: first\n" 1 ratio] 0] \
        [lindex [hebal::ngspice::check "Error: first\nUndefined parameter \[x\]\n" 1 ratio] 0]
} -result {{Undefined parameter [x]} {Error: first}}

test ngspice-check-twice {a figure printed twice is a problem} -body {
    hebal::ngspice::check "$clean\nratio = 3.0e-01\n" 0 ratio
} -result {{the log prints ratio 2 times}}

test ngspice-check-nan {a figure printed as nan is a problem} -body {
    hebal::ngspice::check [string map {2.500000e-01 nan} $clean] 0 ratio
} -result {{ratio is printed as 'nan', not as a number}}

test ngspice-check-garbled {a garbled figure is a problem} -body {
    hebal::ngspice::check [string map {2.500000e-01 2.5x0e-01} $clean] 0 ratio
} -result {{ratio is printed as '2.5x0e-01', not as a number}}

test ngspice-check-name {a figure name that is not a name is a problem} -body {
    hebal::ngspice::check $clean 0 {ratio v(out)}
} -result {{'v(out)' is not a figure name}}

test ngspice-check-error-figure {a figure named error is not an error line} -body {
    hebal::ngspice::check "error = 1.0e-03\nerror_mv = 2.0\n" 0 {error error_mv}
} -result {}

test ngspice-check-error-word {an error line in capitals is a problem} -body {
    hebal::ngspice::check "ERROR: fatal error in ngspice, exit(1)\n$clean" 0 ratio
} -result {{ERROR: fatal error in ngspice, exit(1)}}

test ngspice-check-warning {warnings of the kit's model checks are no problem} -body {
    hebal::ngspice::check "Warning: Eta0 = -0.0261666 is negative.\nWarning: Dynamic gmin stepping failed\n$clean" 0 ratio
} -result {}

test ngspice-check-empty {an empty log is a problem} -body {
    hebal::ngspice::check "" 0 ratio
} -result {{the log prints no ratio}}

test ngspice-check-status-empty {an unknown exit status is a problem} -body {
    hebal::ngspice::check $clean "" ratio
} -result {{exit status }}

# judging an earlier run again

test ngspice-reread-1 {the log of an earlier run is judged again} -body {
    set folder [file join $scratch reread]
    hebal::ngspice::run [divider a 0.4] $folder ratio
    ratio [hebal::ngspice::reread $folder ratio]
} -result 0.400

test ngspice-reread-2 {an earlier run without its exit status fails} -body {
    set folder [file join $scratch reread-status]
    hebal::ngspice::run [divider a 0.4] $folder ratio
    file delete [file join $folder deck.status]
    hebal::ngspice::reread $folder ratio
} -returnCodes error -match glob -result {no exit status of ngspice at *reread-status/deck.status}

test ngspice-reread-3 {a folder without a log fails} -body {
    hebal::ngspice::reread [file join $scratch never] ratio
} -returnCodes error -match glob -result {no ngspice log at *never/deck.log}

# values

test ngspice-values-1 {every printed figure is read as a number} -body {
    hebal::ngspice::values "vil_mv = 1.0982790613e+02\nnml_mv = 3.66e+01 from= 1.0e-09\nDoing analysis at TEMP = 25.0\n"
} -result {vil_mv 109.82790613 nml_mv 36.6}

test ngspice-values-2 {a printed value that is not a number is an error} -body {
    hebal::ngspice::values "vil_mv = 1.0e+02\nnmh_mv = nan\n"
} -returnCodes error -result {nmh_mv is printed as 'nan', not as a number}

test ngspice-figure-1 {a figure that is not printed is an error} -body {
    hebal::ngspice::figure {vil_mv 109.8} nmh_mv
} -returnCodes error -result {the log prints no nmh_mv}

test ngspice-figure-2 {a figure printed twice is an error} -body {
    hebal::ngspice::figure {vil_mv {109.8 110.1}} vil_mv
} -returnCodes error -result {the log prints vil_mv 2 times}

file delete -force $scratch
cleanupTests
