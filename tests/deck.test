# ---------------------------------------------------------------------------
# deck.test  Headers, stage, pi and pad decks, and ngspice runs of them
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
foreach stage {deck netlist liberty tech ladder reduce pool pincap} {
    source [file join $here .. lib strandpi $stage.tcl]
}

set build [file normalize [file join $here .. build tests deck]]
file delete -force $build
file mkdir $build
set corner typ_1p2V_3p3V_25C
set models [file join $::env(PDK_ROOT) ihp-sg13g2/libs.tech/ngspice/models]
set runTimes {}

proc slurp {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc case_dict {name} {
    global here
    set text [slurp [file join $here cases deck $name]]
    regsub -all -line {^\s*#.*$} $text {} text
    return [string trim $text]
}

proc meas_names {deck} {
    return [lmap {all name} [regexp -all -inline -line {^\.meas tran (\S+)} $deck] {set name}]
}

proc meas_line {deck name} {
    return [lindex [regexp -inline -line "^\\.meas tran $name .*$" $deck] 0]
}

# Writes the deck beside a copy of the kit's .spiceinit and runs ngspice on it.
# Returns a dict: seconds, values (lower-case measure name -> s), missing, errors.
proc run_deck {name deck} {
    global build runTimes
    set folder [file join $build runs $name]
    file delete -force $folder
    file mkdir $folder

    # ngspice 45 starts two threads whatever OMP_NUM_THREADS says
    set init [slurp [file join $::env(PDK_ROOT) ihp-sg13g2/libs.tech/ngspice/.spiceinit]]
    spill [file join $folder .spiceinit] "$init\nset num_threads=1\n"
    spill [file join $folder deck.sp] $deck

    set before [pwd]
    cd $folder
    set start [clock milliseconds]
    # a hang guard for the test only; a run that hits it fails
    catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 timeout 900 ngspice -b deck.sp >& log.txt}
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    cd $before
    lappend runTimes $name $seconds

    set log [slurp [file join $folder log.txt]]
    set values [dict create]
    set missing {}
    foreach wanted [meas_names $deck] {
        set wanted [string tolower $wanted]
        if {[regexp -line "^$wanted\\s*=\\s*(\\S+)" $log -> value] && [string is double -strict $value]} {
            dict set values $wanted $value
        } else {
            lappend missing $wanted
        }
    }
    set errors [regexp -all -inline -line \
        {^.*(?:Timestep too small|[Ee]rror|aborted|singular|Unable to open|interrupted).*$} $log]
    return [dict create seconds $seconds values $values missing $missing errors $errors]
}

# Problems of a run: errors, missing measures, values that are not positive
proc problems {run} {
    set found [lmap line [dict get $run errors] {string range $line 0 160}]
    foreach name [dict get $run missing] {
        lappend found "no $name"
    }
    dict for {name value} [dict get $run values] {
        if {$value <= 0} {
            lappend found "$name = $value"
        }
    }
    return $found
}

# Header and pad netlists the decks include
set header [strandpi::deck::header $corner [file join $build headers $corner.sp]]
set out4 [strandpi::netlist::write sg13g2_IOPadOut4mA $corner [file join $build netlists $corner sg13g2_IOPadOut4mA.sp]]
set in [strandpi::netlist::write sg13g2_IOPadIn $corner [file join $build netlists $corner sg13g2_IOPadIn.sp]]
set tree [case_dict two_sinks.tree]
set record [case_dict two_sinks.record]

# ---------------------------------------------------------------------------
# Corners and header
# ---------------------------------------------------------------------------

test deck-1.1 {corner table} -body {
    lmap name {typ_1p2V_3p3V_25C fast_1p32V_3p6V_m40C} {
        dict filter [strandpi::deck::corner $name] key process vdd iovdd temp res cap
    }
} -result {{process tt vdd 1.20 iovdd 3.3 temp 25 res typ cap typ} {process ff vdd 1.32 iovdd 3.6 temp -40 res bcs cap bcs}}

test deck-1.2 {an unknown corner fails} -body {
    strandpi::deck::corner nokit_corner
} -returnCodes error -match glob -result {unknown corner 'nokit_corner' *}

test deck-1.3 {typical header in the sign-off form} -body {
    slurp $header
} -result ".lib $models/cornerMOSlv.lib mos_tt
.lib $models/cornerMOShv.lib mos_tt
.lib $models/cornerRES.lib res_typ
.lib $models/cornerCAP.lib cap_typ
.lib $models/cornerHBT.lib hbt_typ
.lib $models/cornerDIO.lib dio_tt
.include $models/sg13g2_bondpad.lib
.option seed=1
.temp 25
.param vdd=1.2
.param iovdd=3.3
"

test deck-1.4 {slow and fast headers pick their sections} -body {
    set slow [slurp [strandpi::deck::header slow_1p08V_3p0V_125C [file join $build headers slow.sp]]]
    set fast [slurp [strandpi::deck::header fast_1p65V_3p6V_m40C [file join $build headers fast.sp]]]
    list [lmap line [split $slow \n] {lindex $line end}] [lmap line [split $fast \n] {lindex $line end}]
} -result [list \
    [list mos_ss mos_ss res_wcs cap_wcs hbt_typ dio_ss $models/sg13g2_bondpad.lib seed=1 125 vdd=1.08 iovdd=3 {}] \
    [list mos_ff mos_ff res_bcs cap_bcs hbt_typ dio_ff $models/sg13g2_bondpad.lib seed=1 -40 vdd=1.65 iovdd=3.6 {}]]

test deck-1.5 {a header needs the kit's model files} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $build no_kit]
    set status [catch {strandpi::deck::header $corner [file join $build headers none.sp]} message]
    set ::env(PDK_ROOT) $saved
    list $status [string map [list $build BUILD] $message]
} -result {1 {BUILD/no_kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib: cannot be read}}

# ---------------------------------------------------------------------------
# Rendering
# ---------------------------------------------------------------------------

set stage [strandpi::deck::stage $tree 100 -header $header -netlist $out4]

test deck-2.1 {stage deck with two sinks has the expected measures} -body {
    meas_names $stage
} -result [list drv_delay_rise drv_slew_rise drv_delay_fall drv_slew_fall \
    delay_ff_D_rise slew_ff_D_rise delay_ff_D_fall slew_ff_D_fall \
    delay_pad0_c2p_rise slew_pad0_c2p_rise delay_pad0_c2p_fall slew_pad0_c2p_fall \
    delay_pad0_pad_rise slew_pad0_pad_rise delay_pad0_pad_fall slew_pad0_pad_fall]

test deck-2.1.1 {the whole path runs from the driver input at 0.5 vdd to the pad pin at 0.5 iovdd, slew at 10/90 of iovdd} -body {
    list [meas_line $stage delay_pad0_pad_rise] [meas_line $stage slew_pad0_pad_fall]
} -result [list \
    {.meas tran delay_pad0_pad_rise trig v(a) val={0.5*vdd} td=100p rise=1 targ v(pad_pad0) val={0.5*iovdd} td=100p rise=1} \
    {.meas tran slew_pad0_pad_fall trig v(pad_pad0) val={0.9*iovdd} td=3617.023333p fall=1 targ v(pad_pad0) val={0.1*iovdd} td=3617.023333p fall=1}]

test deck-2.1.2 {with linear sink pins there is no pad pin to measure} -body {
    set sinks [lmap sink [dict get $tree sinks] {dict replace $sink pin_cap_ff 3.0}]
    set linear [strandpi::deck::stage [dict replace $tree sinks $sinks] 100 -header $header -netlist $out4 -sinks caps]
    list [llength [meas_names $linear]] [lsearch -all -inline [meas_names $linear] *pad0_pad*]
} -result {12 {}}

test deck-2.2 {slew thresholds follow the Liberty that reads the node} -body {
    list [meas_line $stage slew_ff_D_rise] [meas_line $stage slew_pad0_c2p_fall] [meas_line $stage delay_ff_D_fall]
} -result [list \
    {.meas tran slew_ff_D_rise trig v(w4) val={0.2*vdd} td=100p rise=1 targ v(w4) val={0.8*vdd} td=100p rise=1} \
    {.meas tran slew_pad0_c2p_fall trig v(w6) val={0.9*vdd} td=3617.023333p fall=1 targ v(w6) val={0.1*vdd} td=3617.023333p fall=1} \
    {.meas tran delay_ff_D_fall trig v(a) val={0.5*vdd} td=3617.023333p fall=1 targ v(w4) val={0.5*vdd} td=3617.023333p fall=1}]

test deck-2.2.1 {-pad_2080 adds a 20/80 slew at the pad pin only, and takes 0 or 1} -body {
    set both [strandpi::deck::stage $tree 100 -header $header -netlist $out4 -pad_2080 1]
    set plain [meas_names $stage]
    list [lmap name [meas_names $both] {expr {$name in $plain ? [continue] : $name}}] \
        [string equal [meas_line $both slew2080_pad0_c2p_rise] \
            [string map {slew_ff_D_rise slew2080_pad0_c2p_rise v(w4) v(w6)} [meas_line $stage slew_ff_D_rise]]] \
        [catch {strandpi::deck::stage $tree 100 -header $header -netlist $out4 -pad_2080 yes} message] $message
} -result {{slew2080_pad0_c2p_rise slew2080_pad0_c2p_fall} 1 1 {-pad_2080 is 0 or 1, not 'yes'}}

test deck-2.3 {stage ramp takes slew/0.6 and both edges settle within the window} -body {
    regexp -line {^va a 0 pwl\((.*)\)$} $stage -> points
    lassign $points - - t0 - t1 - t2 - t3 -
    set t [lmap value [list $t0 $t1 $t2 $t3] {string trimright $value p}]
    list [format %.4f [expr {[lindex $t 1] - [lindex $t 0]}]] [format %.4f [expr {[lindex $t 3] - [lindex $t 2]}]] \
        [regexp -inline -line {^\.tran .*$} $stage] $points
} -result {166.6667 166.6667 {{.tran 1p 7134.046667p 0 5p}} {0 0 100p 0 266.6666667p {vdd} 3617.023333p {vdd} 3783.69p 0}}

test deck-2.4 {stage deck includes files by absolute path and places the tree exactly} -body {
    set includes [regexp -all -inline -line {^\.include (.*)$} $stage]
    list [lmap {all path} $includes {expr {[file pathtype $path] eq "absolute" && [file readable $path]}}] \
        [lindex $includes 3] [regexp -all -inline -line {^[rc]w\d+ .*$} $stage] \
        [regexp -all -inline -line {^x.*$} $stage] [regexp -inline -line {^cload.*$} $stage] \
        [regexp -inline -line {^\.options.*$} $stage]
} -result [list {1 1 1} [file normalize [file join $::env(PDK_ROOT) ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]] \
    {{cw0 w0 0 4.6f} {rw1 w0 w1 52} {cw1 w1 0 13.8f} {rw2 w1 w2 104} {cw2 w2 0 18.4f} {rw3 w2 w3 104} {cw3 w3 0 13.8f} {rw4 w3 w4 52} {cw4 w4 0 4.6f} {rw5 w3 w5 104} {cw5 w5 0 13.8f} {rw6 w5 w6 52} {cw6 w6 0 4.6f}} \
    {{xdrv w0 a vdd 0 sg13g2_buf_4} {xff n_ff_q n_ff_q_n 0 w4 vdd vdd 0 sg13g2_dfrbp_1} {xpad0 0 vdd 0 iovdd w6 pad_pad0 sg13g2_IOPadOut4mA}} \
    {{cload_pad0 pad_pad0 0 0.5p}} {{.options delmin=5e-23}}]

test deck-2.5 {pi deck places exactly the record and includes the pad netlist} -body {
    set deck [strandpi::deck::pi $tree $record 100 -header $header -netlist $out4]
    list [meas_names $deck] [regexp -all -inline -line {^[xcr]\S* .*$} $deck] \
        [expr {[string first ".include [file normalize $out4]" $deck] >= 0}]
} -result {{drv_delay_rise drv_slew_rise drv_delay_fall drv_slew_fall} {{xdrv w0 a vdd 0 sg13g2_buf_4} {cnear w0 0 54f} {rpi w0 w1 210} {cfar w1 0 24.5f}} 1}

test deck-2.6 {Out4mA pad deck: ramp slew/0.8 at c2p, 0.5 pF, 10/90 of iovdd} -body {
    set deck [strandpi::deck::pad sg13g2_IOPadOut4mA fall 200 -header $header -netlist $out4]
    list [regexp -inline -line {^vin .*$} $deck] [regexp -all -inline -line {^(?:x|cload).*$} $deck] \
        [meas_names $deck] [meas_line $deck pad_slew_fall] [meas_line $deck pad_delay_fall]
} -result {{{vin c2p 0 pwl(0 {vdd} 100p {vdd} 350p 0)}} {{xpad 0 vdd 0 iovdd c2p pad sg13g2_IOPadOut4mA} {cload pad 0 0.5p}} {pad_delay_fall pad_slew_fall} {.meas tran pad_slew_fall trig v(pad) val={0.9*iovdd} td=100p fall=1 targ v(pad) val={0.1*iovdd} td=100p fall=1} {.meas tran pad_delay_fall trig v(c2p) val={0.5*vdd} td=100p fall=1 targ v(pad) val={0.5*iovdd} td=100p fall=1}}

test deck-2.7 {IOPadIn pad deck: iovdd ramp at the pad, p2c read at 20/80 of vdd} -body {
    set deck [strandpi::deck::pad sg13g2_IOPadIn rise 400 -header $header -netlist $in]
    list [regexp -inline -line {^vin .*$} $deck] [meas_line $deck pad_delay_rise] [meas_line $deck pad_slew_rise]
} -result {{{vin pad 0 pwl(0 0 100p 0 600p {iovdd})}} {.meas tran pad_delay_rise trig v(pad) val={0.5*iovdd} td=100p rise=1 targ v(p2c) val={0.5*vdd} td=100p rise=1} {.meas tran pad_slew_rise trig v(p2c) val={0.2*vdd} td=100p rise=1 targ v(p2c) val={0.8*vdd} td=100p rise=1}}

test deck-2.8 {default include paths are under build/ and must exist} -body {
    strandpi::deck::stage [dict replace $tree corner typ_1p5V_3p3V_25C] 100
} -returnCodes error -match glob -result {*/build/headers/typ_1p5V_3p3V_25C.sp: cannot be read}

# The flip-flop's place on w4 taken by a buffer
set buffered [dict replace $tree sinks [list \
    {name buf_A instance buf cell sg13g2_buf_1 pin A node w4 pin_cap_ff 1.9 kind cell} \
    [lindex [dict get $tree sinks] 1]]]

test deck-2.9 {a buffer sink loads its X with 0.0234 pF and measures both edges from the driver input to X, a flip-flop sink loads nothing} -body {
    set deck [strandpi::deck::stage $buffered 100 -header $header -netlist $out4]
    list [regexp -inline -line {^xbuf .*$} $deck] [regexp -all -inline -line {^cread.*$} $deck] \
        [meas_line $deck delay_buf_x_rise] [meas_line $deck delay_buf_x_fall] \
        [regexp -all -line {^cread} $stage]
} -result {{{xbuf n_buf_x w4 vdd 0 sg13g2_buf_1}} {{cread_buf n_buf_x 0 0.0234p}} {.meas tran delay_buf_x_rise trig v(a) val={0.5*vdd} td=100p rise=1 targ v(n_buf_x) val={0.5*vdd} td=100p rise=1} {.meas tran delay_buf_x_fall trig v(a) val={0.5*vdd} td=3617.023333p fall=1 targ v(n_buf_x) val={0.5*vdd} td=3617.023333p fall=1} 0}

# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

proc broken {tree path value} {
    if {$value eq "-unset"} {
        dict unset tree {*}$path
    } else {
        dict set tree {*}$path $value
    }
    return [catch {strandpi::deck::stage $tree 100 -header $::header -netlist $::out4} message][list $message]
}

test deck-3.1 {garbled trees fail} -body {
    set sinks [dict get $tree sinks]
    set ff [lindex $sinks 0]
    set pad [lindex $sinks 1]
    join [list \
        [broken $tree {cap w3} -unset] \
        [broken $tree {cap w3} -0.1] \
        [broken $tree {parent w2} {w3 104.0}] \
        [broken $tree {parent w2} {w1 0}] \
        [broken $tree {parent w2} {w1 abc}] \
        [broken $tree {parent w0} {w1 1.0}] \
        [broken $tree order {w0 w1 w2 w3 w4 w5 w6 w6}] \
        [broken $tree order {w0 w1 w2 w3 w4 w5 W6}] \
        [broken $tree sinks [list [dict replace $ff node w0] $pad]] \
        [broken $tree sinks [list [dict replace $ff node w6] $pad]] \
        [broken $tree sinks [list [dict replace $ff cell sg13g2_dfrbp_2] $pad]] \
        [broken $tree sinks [list $ff [dict replace $pad kind both]]] \
        [broken $tree sinks [list $ff [dict replace $pad name ff_d instance pad1]]] \
        [broken $tree {driver kind} pad] \
        [broken $tree {driver instance} ff] \
        [broken $tree order {w0 w1 w2 w3 w4 w5 vdd}] \
        [broken $tree order {w0 w1 w2 w3 w4 w5 n_ff_q}] \
        [broken $tree {pad load_pf} -0.5] \
        [broken $tree pad -unset] \
        [broken $tree corner nokit_corner]] \n
} -result {1{tree two_sinks: node w3 has no cap}
1{tree two_sinks: cap of w3 must be at least 0.0: -0.1}
1{tree two_sinks: parent w3 of w2 does not come before it in order}
1{tree two_sinks: resistance to w2 must be above 0.0: 0}
1{tree two_sinks: resistance to w2 is not a number: 'abc'}
1{tree two_sinks: root w0 has a parent}
1{tree two_sinks: node w6 appears twice in order}
1{tree two_sinks: node name 'W6' is not SPICE-safe}
1{tree two_sinks: sink ff_D sits on the root}
1{tree two_sinks: sinks ff_D and pad0_c2p share node w6}
1{tree two_sinks: sink ff_D (sg13g2_dfrbp_2/D) is not a sink pin the deck knows}
1{tree two_sinks: sink pad0_c2p has kind both, not cell or pad}
1{tree two_sinks: two sinks are named ff_d (ngspice folds case)}
1{tree two_sinks: driver sg13g2_buf_4 is not the tree's pad sg13g2_IOPadOut4mA}
1{tree two_sinks: sink instance 'ff' is unsafe or used twice}
1{tree two_sinks: node name 'vdd' is one the deck uses itself}
1{tree two_sinks: node name 'n_ff_q' is one the deck uses itself}
1{tree two_sinks: pad load_pf must be at least 0.0: -0.5}
1{tree has no pad}
1{unknown corner 'nokit_corner' (known: typ_1p2V_3p3V_25C typ_1p5V_3p3V_25C slow_1p08V_3p0V_125C slow_1p35V_3p0V_125C fast_1p32V_3p6V_m40C fast_1p65V_3p6V_m40C)}}

test deck-3.2 {zero capacitance and zero pad load are at the limit and render} -body {
    set edge [dict replace $tree {*}[list cap [dict replace [dict get $tree cap] w3 0.0] pad [dict replace [dict get $tree pad] load_pf 0.0]]]
    set deck [strandpi::deck::stage $edge 100 -header $header -netlist $out4]
    list [regexp -inline -line {^cw3 .*$} $deck] [regexp -inline -line {^cload.*$} $deck]
} -result {{{cw3 w3 0 0f}} {{cload_pad0 pad_pad0 0 0p}}}

test deck-3.3 {bad slews, edges, cells, records and files fail} -body {
    set results {}
    foreach script {
        {strandpi::deck::stage $tree 0 -header $header -netlist $out4}
        {strandpi::deck::stage $tree 100 -header $header -netlist $out4 -step_ps 0}
        {strandpi::deck::stage $tree 100 -header [file join $build none.sp] -netlist $out4}
        {strandpi::deck::stage $tree 100 -header $header -netlist}
        {strandpi::deck::stage $tree 100 -head $header}
        {strandpi::deck::pi $tree [dict remove $record r_pi] 100 -header $header -netlist $out4}
        {strandpi::deck::pi $tree [dict replace $record r_pi 0.0] 100 -header $header -netlist $out4}
        {strandpi::deck::pi $tree [dict replace $record corner typ_1p5V_3p3V_25C] 100 -header $header -netlist $out4}
        {strandpi::deck::pi [dict replace $tree pad {} sinks [lrange [dict get $tree sinks] 0 0]] $record 100 -header $header}
        {strandpi::deck::pad sg13g2_IOPadNokit rise 100 -header $header -netlist $out4}
        {strandpi::deck::pad sg13g2_IOPadOut4mA up 100 -header $header -netlist $out4}
        {strandpi::deck::pad sg13g2_IOPadOut4mA rise -5 -header $header -netlist $out4}
    } {
        lappend results [catch $script message] [regsub {^/\S*/} $message {}]
    }
    join $results \n
} -result {1
input slew must be above 0.0: 0
1
-step_ps must be above 0.0: 0
1
none.sp: cannot be read
1
option -netlist has no value
1
unknown option -head (known: -header -netlist -step_ps -sinks -pad_2080)
1
record of two_sinks has no r_pi
1
record of two_sinks: r_pi must be above 0.0: 0.0
1
record corner typ_1p5V_3p3V_25C differs from the tree's typ_1p2V_3p3V_25C
1
no -netlist given and no pad cell to name the default
1
pad cell sg13g2_IOPadNokit is not supported (known: sg13g2_IOPadOut4mA sg13g2_IOPadIn)
1
edge must be rise or fall: 'up'
1
input slew must be above 0.0: -5}

# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

set typLib [file join $::env(PDK_ROOT) ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib]
set c2pIndex [strandpi::liberty::slew_index $typLib sg13g2_IOPadOut4mA pad c2p]

test deck-4.1 {Out4mA runs through both edges at both ends of the c2p slew index} -body {
    set found {}
    foreach slew [list [lindex $c2pIndex 0] [lindex $c2pIndex end]] {
        set ps [expr {round($slew * 1000)}]
        foreach edge {rise fall} {
            set deck [strandpi::deck::pad sg13g2_IOPadOut4mA $edge $ps -header $header -netlist $out4]
            set run [run_deck out4ma_${edge}_$ps $deck]
            lappend found "$edge $ps: [dict size [dict get $run values]] [problems $run]"
        }
    }
    join $found \n
} -result {rise 20: 2 
fall 20: 2 
rise 2500: 2 
fall 2500: 2 }

test deck-4.2 {IOPadIn runs through both edges} -body {
    set found {}
    foreach edge {rise fall} {
        set deck [strandpi::deck::pad sg13g2_IOPadIn $edge 400 -header $header -netlist $in]
        set run [run_deck in_${edge}_400 $deck]
        lappend found "$edge: [dict size [dict get $run values]] [problems $run]"
    }
    join $found \n
} -result {rise: 2 
fall: 2 }

test deck-4.3 {stage deck on the two-sink tree gives every measure} -body {
    set run [run_deck stage_two_sinks $stage]
    set values [dict get $run values]
    list [dict size $values] [problems $run] \
        [expr {[dict get $values delay_pad0_c2p_rise] > [dict get $values drv_delay_rise]}] \
        [expr {[dict get $values delay_ff_d_fall] > [dict get $values drv_delay_fall]}] \
        [expr {[dict get $values delay_pad0_pad_rise] > [dict get $values delay_pad0_c2p_rise]}] \
        [expr {[dict get $values delay_pad0_pad_fall] > [dict get $values delay_pad0_c2p_fall]}]
} -result {16 {} 1 1 1 1}

test deck-4.4 {pi deck on the two-sink record gives every measure} -body {
    set run [run_deck pi_two_sinks [strandpi::deck::pi $tree $record 100 -header $header -netlist $out4]]
    list [dict size [dict get $run values]] [problems $run]
} -result {4 {}}

test deck-4.6 {slowest and fastest corner headers load and the Out4mA pad runs} -body {
    set found {}
    foreach name {slow_1p08V_3p0V_125C fast_1p65V_3p6V_m40C} {
        set cornerHeader [strandpi::deck::header $name [file join $build headers $name.sp]]
        set netlist [strandpi::netlist::write sg13g2_IOPadOut4mA $name [file join $build netlists $name sg13g2_IOPadOut4mA.sp]]
        set deck [strandpi::deck::pad sg13g2_IOPadOut4mA rise 100 -corner $name -header $cornerHeader -netlist $netlist]
        set run [run_deck out4ma_${name} $deck]
        lappend found "$name: [dict size [dict get $run values]] [problems $run]"
    }
    join $found \n
} -result {slow_1p08V_3p0V_125C: 2 
fast_1p65V_3p6V_m40C: 2 }

# 5000 um of Metal3 in 25 sections (2.6 kohm, 0.46 pF) at the largest input slew
test deck-4.5 {the slowest stage and its pad pin settle within 1% of the rail before each window ends} -body {
    set order w0
    set parent {}
    set cap {w0 9.2}
    for {set k 1} {$k <= 25} {incr k} {
        lappend order w$k
        dict set parent w$k [list w[expr {$k - 1}] 104.0]
        dict set cap w$k [expr {$k == 25 ? 9.2 : 18.4}]
    }
    set long [dict replace $tree net long_trunk order $order parent $parent cap $cap sinks [list \
        {name ff_D instance ff cell sg13g2_dfrbp_1 pin D node w25 pin_cap_ff 1.9 kind cell} \
        {name pad0_c2p instance pad0 cell sg13g2_IOPadOut4mA pin c2p node w24 pin_cap_ff 3.0 kind pad}]]
    set deck [strandpi::deck::stage $long 2500 -header $header -netlist $out4]
    set times [strandpi::deck::edges [expr {2500 / 0.6}] [strandpi::deck::Settle $long [expr {2500 / 0.6}]]]
    set extra {}
    foreach {name node} {settle w25 pad_settle pad_pad0} {
        append extra [format ".meas tran %s_rise find v(%s) at=%.3fp\n.meas tran %s_fall find v(%s) at=%.3fp\n" \
            $name $node [expr {[dict get $times fall_start] - 1}] $name $node [expr {[dict get $times stop] - 1}]]
    }
    set run [run_deck stage_long_trunk [string map [list "\n.end" "\n$extra.end"] $deck]]
    set values [dict get $run values]
    list [problems [dict replace $run values [dict remove $values settle_fall pad_settle_fall]]] \
        [expr {[dict get $values settle_rise] > 0.99 * 1.2}] [expr {abs([dict get $values settle_fall]) < 0.01 * 1.2}] \
        [expr {[dict get $values pad_settle_rise] > 0.99 * 3.3}] [expr {abs([dict get $values pad_settle_fall]) < 0.01 * 3.3}]
} -result {{} 1 1 1 1}

# ---------------------------------------------------------------------------
# Stop times
# ---------------------------------------------------------------------------

# The pool adds the last time point to every deck and fails a run that ends
# short of its .tran stop. Its runs go to a folder of this process only.
set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set poolRoot [file join $tmp strandpi-deck-[pid]]
strandpi::pool::configure -root $poolRoot

set net [strandpi::ladder::read_net [file join $here .. nets out4ma_c2p.tcl]]
set pins [lsort -unique [lmap sink [dict get $net sinks] {list [dict get $sink cell] [dict get $sink pin]}]]
set pinCaps [strandpi::pincap::measure $pins $corner $header $out4]
set longest [strandpi::ladder::build $net [strandpi::tech::read [strandpi::kit::tech_lef]] $corner \
    [lindex [dict get $net lengths] end] -pin_caps $pinCaps]
set driverSlews [strandpi::liberty::slew_index [strandpi::kit::stdcell_lib $corner] \
    [dict get $net driver cell] [dict get $net driver output] [dict get $net driver input]]

test deck-4.7 {stage and pi decks of the longest net reach their stop at both end slews} -body {
    set jobs {}
    foreach slew [list [lindex $driverSlews 0] [lindex $driverSlews end]] {
        set ps [format %g [expr {$slew * 1000}]]
        lappend jobs [list "stage $ps" [strandpi::deck::stage $longest $ps -header $header -netlist $out4]] \
            [list "pi $ps" [strandpi::deck::pi $longest [strandpi::reduce::record $longest] $ps \
                                -header $header -netlist $out4]]
    }
    set runs [strandpi::pool::run stops $jobs]
    set found [list "length [dict get $longest length] um, [llength [dict get $longest order]] nodes"]
    foreach job $jobs {
        lassign $job name deck
        regexp -line {^\.tran \S+ (\S+)} $deck -> stop
        set log [slurp [file join $poolRoot [strandpi::pool::key $deck] ngspice.log]]
        set ratio none
        if {[regexp -line {^pool_end\s*=\s*(\S+)} $log -> end] && [string is double -strict $end]} {
            set ratio [format %.6f [expr {$end / [strandpi::pool::Seconds $stop]}]]
        }
        lappend found "$name: [dict size [dict get $runs $name]] measures, end/stop $ratio"
    }
    join $found \n
} -output "pool stops: hits 0 misses 4 failures 0 wall * s\n" -match glob -result {length 5000.0 um, * nodes
stage 18.6: 16 measures, end/stop 1.000000
pi 18.6: 4 measures, end/stop 1.000000
stage 2507.4: 16 measures, end/stop 1.000000
pi 2507.4: 4 measures, end/stop 1.000000}

file delete -force $poolRoot

puts "ngspice run times, s:"
foreach {name seconds} $runTimes {
    puts [format "  %-32s %6.2f" $name $seconds]
}

cleanupTests
