# Magic extraction of one cell

# Stop with a non-zero exit, because Magic itself exits 0 after a failed script.
proc fail {message} {
    puts stderr "futlib error: $message"
    exit 2
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# Read the run settings
set cell [setting FUTLIB_CELL]
set mag_dir [setting FUTLIB_MAG_DIR]
set work [setting FUTLIB_WORK]
set out [setting FUTLIB_OUT]
set mode rc
if {[info exists ::env(FUTLIB_MODE)] && $::env(FUTLIB_MODE) ne ""} {
    set mode $::env(FUTLIB_MODE)
}
if {$mode ni {rc c}} {
    fail "FUTLIB_MODE must be rc or c, not $mode"
}
set supplies lumped
if {[info exists ::env(FUTLIB_SUPPLIES)] && $::env(FUTLIB_SUPPLIES) ne ""} {
    set supplies $::env(FUTLIB_SUPPLIES)
}
if {$supplies ni {lumped resisted}} {
    fail "FUTLIB_SUPPLIES must be lumped or resisted, not $supplies"
}
if {$mode eq "rc"} {
    set pins [setting FUTLIB_PINS]
    foreach pin $pins {
        if {$supplies eq "lumped" && $pin in {VPWR VGND VPB VNB}} {
            fail "FUTLIB_PINS names the supply pin $pin"
        }
    }
}

# Check the layout first, because load of a missing file opens a new empty cell
set layout [file join $mag_dir $cell.mag]
if {![file isfile $layout]} {
    fail "no layout $layout"
}
file mkdir $work

if {[catch {
    drc off
    load $layout
    select top cell
    extract path $work

    # Resist the signal pin nets on an extraction without coupling. extresist
    # of Magic 8.3 counts a resisted net's coupling twice (once at the pin node
    # and again spread over its resistor nodes) and drops the substrate
    # capacitance of every resisted internal net, so supplies and internal
    # nets stay lumped and coupling comes from the second extraction.
    if {$mode eq "rc"} {
        extract no coupling
        extract all
        foreach pin $pins {
            extresist include $pin
        }
        extresist all
        extract do coupling
    }

    # Extract devices and capacitance
    extract all
    if {![file isfile [file join $work $cell.ext]]} {
        fail "Magic wrote no [file join $work $cell.ext]"
    }

    # Write the netlist
    ext2spice lvs
    ext2spice cthresh 0
    if {$mode eq "rc"} {
        ext2spice extresist on
    } else {
        ext2spice extresist off
    }
    ext2spice -p $work -o $out
} message]} {
    fail $message
}

if {![file isfile $out]} {
    fail "Magic wrote no netlist $out"
}
quit -noprompt
