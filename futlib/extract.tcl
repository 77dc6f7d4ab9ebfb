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
if {$mode eq "rc"} {
    set tolerance [setting FUTLIB_RTOL]
    if {![string is double -strict $tolerance] || $tolerance <= 0} {
        fail "FUTLIB_RTOL must be a positive number, not $tolerance"
    }
}

# Check the layout first, because load of a missing file opens a new empty cell
set layout [file join $mag_dir $cell.mag]
if {![file isfile $layout]} {
    fail "no layout $layout"
}
file mkdir $work

if {[catch {
    # Extract devices and coupling capacitance
    drc off
    load $layout
    select top cell
    extract path $work
    extract all
    if {![file isfile [file join $work $cell.ext]]} {
        fail "Magic wrote no [file join $work $cell.ext]"
    }

    # Add wire resistance
    if {$mode eq "rc"} {
        ext2sim labels on
        ext2sim -p $work
        extresist tolerance $tolerance
        extresist all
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
