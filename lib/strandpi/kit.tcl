# ---------------------------------------------------------------------------
# kit.tcl  Corners and file paths of the ihp-sg13g2 kit
# ---------------------------------------------------------------------------

namespace eval strandpi::kit {
    variable project [file normalize [file join [file dirname [info script]] .. ..]]
    # corner              process vdd   iovdd temp res cap stdcell corner
    variable corners {
        typ_1p2V_3p3V_25C    {tt 1.20 3.3  25 typ typ typ_1p20V_25C}
        typ_1p5V_3p3V_25C    {tt 1.50 3.3  25 typ typ typ_1p50V_25C}
        slow_1p08V_3p0V_125C {ss 1.08 3.0 125 wcs wcs slow_1p08V_125C}
        slow_1p35V_3p0V_125C {ss 1.35 3.0 125 wcs wcs slow_1p35V_125C}
        fast_1p32V_3p6V_m40C {ff 1.32 3.6 -40 bcs bcs fast_1p32V_m40C}
        fast_1p65V_3p6V_m40C {ff 1.65 3.6 -40 bcs bcs fast_1p65V_m40C}
    }

    # pads of the first release
    variable pads {sg13g2_IOPadIn sg13g2_IOPadOut4mA sg13g2_IOPadOut30mA sg13g2_IOPadInOut16mA}

    # Pin roles of the cells a stage may hold. The driver is driven on its
    # input from the stage port, a sink on one of its sink pins. Each role,
    # named by the pin the net reaches, ties some other pins and leaves some
    # open. A pad cell's pad pin goes on the pad port when the cell is a
    # sink, and a sink pin listed under arcs is timed on to that pad pin.
    variable cells {
        sg13g2_buf_1          {driver {A X} sinks A ties {} open {A X}}
        sg13g2_buf_4          {driver {A X} sinks A ties {} open {A X}}
        sg13g2_buf_8          {driver {A X} sinks A ties {} open {A X}}
        sg13g2_dfrbp_1        {sinks D ties {D {CLK 1'b0 RESET_B 1'b1}} open {D {Q Q_N}}}
        sg13g2_IOPadOut4mA    {sinks c2p pad pad arcs c2p}
        sg13g2_IOPadOut30mA   {sinks c2p pad pad arcs c2p}
        sg13g2_IOPadIn        {driver {pad p2c}}
        sg13g2_IOPadInOut16mA {driver {pad p2c} sinks {c2p c2p_en} pad pad arcs c2p
                               ties {p2c {c2p 1'b0 c2p_en 1'b0} c2p {c2p_en 1'b1} c2p_en {c2p 1'b0}}
                               open {c2p p2c c2p_en p2c}}
    }

    # The arc of a sink cell that reads the net's slew at its sink pin. A
    # whole path runs on through it: through an arc to the output pin, which
    # carries a fixed load (the second point of sg13g2_buf_1's load index,
    # so OpenSTA reads that column of the table), or at a flip-flop's data
    # pin to the arrival plus the setup requirement of its Liberty at the
    # pin's slew, with the clock pin's slew held at the first point of the
    # table's related-pin index.
    # cell         sink pin  reading arc
    variable reads {
        sg13g2_buf_1   {A {kind arc to X load_pf 0.0234}}
        sg13g2_dfrbp_1 {D {kind setup related CLK type setup_rising clock_ns 0.0186}}
    }
}

proc strandpi::kit::root {} {
    global env
    if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]} {
        error "PDK_ROOT does not hold ihp-sg13g2"
    }
    return [file join $env(PDK_ROOT) ihp-sg13g2]
}

proc strandpi::kit::pads {} {
    variable pads
    return $pads
}

proc strandpi::kit::corner_names {} {
    variable corners
    return [dict keys $corners]
}

proc strandpi::kit::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (known: [dict keys $corners])"
    }
    lassign [dict get $corners $name] process vdd iovdd temp res cap stdcell
    return [dict create name $name process $process vdd $vdd iovdd $iovdd temp $temp \
                res $res cap $cap stdcell $stdcell]
}

proc strandpi::kit::stdcell_lib {corner} {
    set stdcell [dict get [corner $corner] stdcell]
    return [file join [root] libs.ref sg13g2_stdcell lib sg13g2_stdcell_$stdcell.lib]
}

proc strandpi::kit::io_lib {corner} {
    corner $corner
    return [file join [root] libs.ref sg13g2_io lib sg13g2_io_$corner.lib]
}

proc strandpi::kit::tech_lef {} {
    return [file join [root] libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
}

proc strandpi::kit::stdcell_spice {} {
    return [file join [root] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
}

proc strandpi::kit::io_spice {} {
    return [file join [root] libs.ref sg13g2_io spice sg13g2_io.spi]
}

proc strandpi::kit::spiceinit {} {
    return [file join [root] libs.tech ngspice .spiceinit]
}

# The project's own Liberty of the driver cells, from strandpi::charlib
proc strandpi::kit::own_lib {corner} {
    variable project
    corner $corner
    return [file join $project build lib $corner strand_pi_sg13g2_stdcell_$corner.lib]
}

# The project's own Liberty of the pads, from strandpi::padlib
proc strandpi::kit::own_io_lib {corner} {
    variable project
    corner $corner
    return [file join $project build lib $corner strand_pi_sg13g2_io_$corner.lib]
}

# Liberty that holds a cell: pads live in sg13g2_io, the rest in sg13g2_stdcell
proc strandpi::kit::lib_of {cell corner} {
    if {[string match sg13g2_IOPad* $cell]} {
        return [io_lib $corner]
    }
    return [stdcell_lib $corner]
}

# Corner names of a sign-off configuration, in their order there
proc strandpi::kit::signoff_corners {file} {
    if {![file readable $file]} {
        error "$file: not readable"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set corners {}
    foreach part [lrange [split [regsub -all {\[\[corner\]\]} $text \x01] \x01] 1 end] {
        regexp {^[^\[]*} $part block
        if {![regexp {(?n)^\s*name\s*=\s*"([^"]+)"} $block -> name]} {
            error "$file: a \[\[corner\]\] has no name"
        }
        corner $name
        lappend corners $name
    }
    if {![llength $corners]} {
        error "$file: no \[\[corner\]\]"
    }
    return $corners
}

# Paths of a sign-off configuration's include, one quoted path or a list of
# them, from the lines above its first table
proc strandpi::kit::config_includes {file text} {
    set paths {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*\[} $line]} break
        if {![regexp {^\s*include\s*=\s*(.*?)\s*(#[^"\]]*)?$} $line -> value]} continue
        if {[regexp {^"([^"]+)"$} $value -> path]} {
            lappend paths $path
        } elseif {[regexp {^\[\s*"[^"]+"(\s*,\s*"[^"]+")*\s*,?\s*\]$} $value]} {
            foreach {match path} [regexp -all -inline {"([^"]+)"} $value] {
                lappend paths $path
            }
        } else {
            error "$file:$number: include is not a quoted path or a list of them"
        }
    }
    return $paths
}

# ---------------------------------------------------------------------------
# Pin roles
# ---------------------------------------------------------------------------

proc strandpi::kit::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "cell $name is not supported (known: [dict keys $cells])"
    }
    return [dict merge [dict create driver {} sinks {} ties {} open {} pad {} arcs {}] [dict get $cells $name]]
}

# Pins a role ties, as a list of pin and value, and the pins it leaves open
proc strandpi::kit::role {name pin} {
    set roles [cell $name]
    set ties {}
    set open {}
    if {[dict exists $roles ties $pin]} {
        set ties [dict get $roles ties $pin]
    }
    if {[dict exists $roles open $pin]} {
        set open [dict get $roles open $pin]
    }
    return [list $ties $open]
}

# The reading arc of a sink pin as a dict (kind arc or setup), or an empty
# dict for a sink pin whose path ends at it or at a pad pin
proc strandpi::kit::reads {name pin} {
    variable reads
    cell $name
    if {[dict exists $reads $name $pin]} {
        return [dict get $reads $name $pin]
    }
    return {}
}

# The pad pin that a sink pin is timed on to, or an empty string
proc strandpi::kit::pad_pin {name pin} {
    set roles [cell $name]
    if {$pin in [dict get $roles arcs]} {
        return [dict get $roles pad]
    }
    return ""
}
