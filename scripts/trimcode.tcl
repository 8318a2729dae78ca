# trimcode.tcl: offset trim arithmetic of lagoon_dsm (product code; tests in tests/tcl/trimcode.test).
#
# The trim DAC is 5-bit sign-magnitude: trim4 = sign (1 = negative), trim3..0 = magnitude; a positive code
# adds a positive input-referred offset of code x step (design step 1.25 mV, DR-8). The closed search of
# DR-8: take the code from the code-0 offset, apply it, measure again, move it by one if the residual
# exceeds half a step, clamp to +-15 with a flag. The offset bench (benches/offset.py) and the production
# flow (a shorted count of a 4096-cycle window) call the same procedures.
#
# Command line: tclsh scripts/trimcode.tcl PROC ARGS...   prints the result; exits 1 on an error.

namespace eval ::lagoon::trim {
    variable vfs_mv 900.0
    variable max_code 15
    # the sequencer's counter is 13 bits: a window holds at most 4096 cycles
    variable max_cycles 4096
    # physical ranges: an input-referred offset or residual lies within full scale (+-VFS, what a count can
    # say); the trim step lies within 0.5..2.5 mV (the design's 1.25 mV over 2 either way; DR-8 asks 1.0..1.5)
    variable step_min_mv 0.5
    variable step_max_mv 2.5
    namespace export offset_from_count code_from_offset adjust encode
}

# Every value a tester hands in is text from a log. Counts and codes are read as decimal whatever their
# leading zeros or surrounding blanks ("0077" is 77, never octal 63); anything else (hexadecimal, a sign on
# a count, a fraction, an exponent, empty) is refused with a message that names the procedure and the value.
proc ::lagoon::trim::refuse {procname what value why} {
    error "$procname: $what '$value' $why"
}

# A whole decimal number >= 0 (a count or a window); returns it as an integer.
proc ::lagoon::trim::count_arg {procname what value} {
    set v [string trim $value]
    if {![regexp {^[0-9]+$} $v]} {
        refuse $procname $what $value "is not a decimal whole number"
    }
    set v [string trimleft $v 0]
    if {$v eq ""} { return 0 }
    if {[string length $v] > 9} {
        refuse $procname $what $value "is out of range"
    }
    scan $v %d n
    return $n
}

# A signed whole decimal number (a trim code); returns it as an integer.
proc ::lagoon::trim::code_arg {procname value} {
    variable max_code
    set v [string trim $value]
    if {![regexp {^([+-]?)([0-9]+)$} $v -> sign digits]} {
        refuse $procname code $value "is not a decimal whole number"
    }
    set digits [string trimleft $digits 0]
    if {$digits eq ""} { set digits 0 }
    if {[string length $digits] > 9} {
        refuse $procname code $value "is out of range"
    }
    scan $digits %d n
    if {$sign eq "-"} { set n [expr {-$n}] }
    if {abs($n) > $max_code} {
        refuse $procname code $value "is outside -$max_code..$max_code"
    }
    return $n
}

# A signed decimal number in fixed point (an offset, a residual or a step, in mV) within lo..hi; returns it
# as a double.
proc ::lagoon::trim::mv_arg {procname what value lo hi} {
    set v [string trim $value]
    if {![regexp {^([+-]?)([0-9]*)(\.([0-9]*))?$} $v -> sign ipart - fpart] || "$ipart$fpart" eq ""} {
        refuse $procname $what $value "is not a decimal number of mV"
    }
    set ipart [string trimleft $ipart 0]
    if {$ipart eq ""} { set ipart 0 }
    if {[string length $ipart] > 9} {
        refuse $procname $what $value "is out of range"
    }
    scan "$ipart.${fpart}0" %f x
    if {$sign eq "-"} { set x [expr {-$x}] }
    if {$x < $lo || $x > $hi} {
        refuse $procname $what $value "is outside the physical range $lo..$hi mV"
    }
    return $x
}

proc ::lagoon::trim::step_arg {procname value} {
    variable step_min_mv
    variable step_max_mv
    return [mv_arg $procname step $value $step_min_mv $step_max_mv]
}

# Input-referred offset (mV) from a shorted-input count of ones over ncycles: the loop makes the mean of
# y = +-1 equal to u / VFS, so u = (2 count / ncycles - 1) VFS.
proc ::lagoon::trim::offset_from_count {count ncycles} {
    variable vfs_mv
    variable max_cycles
    set n [count_arg offset_from_count ncycles $ncycles]
    if {$n < 1 || $n > $max_cycles} {
        refuse offset_from_count ncycles $ncycles "is outside 1..$max_cycles"
    }
    set c [count_arg offset_from_count count $count]
    if {$c > $n} {
        refuse offset_from_count count $count "is outside 0..$n"
    }
    return [expr {(2.0 * $c / $n - 1.0) * $vfs_mv}]
}

# Clamp a signed code to +-max_code; returns {code clamped}.
proc ::lagoon::trim::clamp {code} {
    variable max_code
    if {$code > $max_code} { return [list $max_code 1] }
    if {$code < -$max_code} { return [list [expr {-$max_code}] 1] }
    return [list $code 0]
}

# First code from the code-0 offset: the code whose trim cancels it, rounded to the nearest step
# (halves away from zero); returns {code clamped}.
proc ::lagoon::trim::code_from_offset {offset_mv step_mv} {
    variable vfs_mv
    set offset_mv [mv_arg code_from_offset offset $offset_mv -$vfs_mv $vfs_mv]
    set step_mv [step_arg code_from_offset $step_mv]
    set exact [expr {-double($offset_mv) / $step_mv}]
    set code [expr {$exact >= 0 ? int(floor($exact + 0.5)) : -int(floor(-$exact + 0.5))}]
    return [clamp $code]
}

# One closing step: move the code by one against the residual when it exceeds half a step;
# returns {code clamped}.
proc ::lagoon::trim::adjust {code residual_mv step_mv} {
    variable vfs_mv
    set code [code_arg adjust $code]
    set residual_mv [mv_arg adjust residual $residual_mv -$vfs_mv $vfs_mv]
    set step_mv [step_arg adjust $step_mv]
    if {$residual_mv > $step_mv / 2.0} {
        incr code -1
    } elseif {$residual_mv < -$step_mv / 2.0} {
        incr code 1
    }
    return [clamp $code]
}

# Pin levels {trim4 trim3 trim2 trim1 trim0} of a signed code; zero is +0.
proc ::lagoon::trim::encode {code} {
    set code [code_arg encode $code]
    set mag [expr {abs($code)}]
    return [list [expr {$code < 0}] [expr {($mag >> 3) & 1}] [expr {($mag >> 2) & 1}] \
                [expr {($mag >> 1) & 1}] [expr {$mag & 1}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh trimcode.tcl offset_from_count|code_from_offset|adjust|encode ARGS..."
        exit 1
    }
    set cmd [lindex $argv 0]
    if {$cmd ni {offset_from_count code_from_offset adjust encode}} {
        puts stderr "unknown procedure '$cmd'"
        exit 1
    }
    if {[catch {::lagoon::trim::$cmd {*}[lrange $argv 1 end]} result]} {
        puts stderr "trimcode: $result"
        exit 1
    }
    puts $result
}
