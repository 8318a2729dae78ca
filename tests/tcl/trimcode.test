# tcltest cases for scripts/trimcode.tcl (DR-8): clamp, sign change, both rounding directions, the closing
# step, count decoding, and garbled inputs that must fail.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts trimcode.tcl]

test count-1 {half the window is zero offset} {::lagoon::trim::offset_from_count 2048 4096} 0.0
test count-2 {two counts above half: +0.879 mV} {
    format %.4f [::lagoon::trim::offset_from_count 2050 4096]
} 0.8789
test count-3 {below half is negative} {
    format %.4f [::lagoon::trim::offset_from_count 2040 4096]
} -3.5156
test count-4 {a 64-cycle window: 16 of 64 is minus half} {::lagoon::trim::offset_from_count 16 64} -450.0
test count-5 {garbled count fails} -body {::lagoon::trim::offset_from_count 20x8 4096} \
    -returnCodes error -match glob -result {offset_from_count: count '20x8' is not a decimal whole number}
test count-6 {count above the window fails} -body {::lagoon::trim::offset_from_count 4097 4096} \
    -returnCodes error -match glob -result {offset_from_count: count '4097' is outside 0..4096}
test count-7 {missing argument fails} -body {::lagoon::trim::offset_from_count 2048} \
    -returnCodes error -match glob -result {*wrong # args*}

test code-1 {positive offset gives a negative code} {::lagoon::trim::code_from_offset 2.5 1.25} {-2 0}
test code-2 {negative offset gives a positive code} {::lagoon::trim::code_from_offset -2.5 1.25} {2 0}
test code-3 {rounds down below half a step} {::lagoon::trim::code_from_offset 0.6 1.25} {0 0}
test code-4 {rounds up above half a step} {::lagoon::trim::code_from_offset 0.7 1.25} {-1 0}
test code-5 {rounds up above half a step, other sign} {::lagoon::trim::code_from_offset -0.7 1.25} {1 0}
test code-6 {step size matters: 10 mV at 1.25 is 8, at 2.5 is 4} {
    list [::lagoon::trim::code_from_offset 10 1.25] [::lagoon::trim::code_from_offset 10 2.5]
} {{-8 0} {-4 0}}
test code-7 {clamps at -15 with a flag, no wrap to -0} {::lagoon::trim::code_from_offset 25 1.25} {-15 1}
test code-8 {clamps at +15 with a flag} {::lagoon::trim::code_from_offset -20.1 1.25} {15 1}
test code-9 {exactly 15 steps is not clamped} {::lagoon::trim::code_from_offset -18.75 1.25} {15 0}
test code-10 {garbled offset fails} -body {::lagoon::trim::code_from_offset 1,2 1.25} \
    -returnCodes error -match glob -result {code_from_offset: offset '1,2' is not a decimal number of mV}
test code-11 {zero step fails} -body {::lagoon::trim::code_from_offset 1 0} \
    -returnCodes error -match glob -result {code_from_offset: step '0' is outside the physical range 0.5..2.5 mV}

test adjust-1 {residual above half a step moves the code down} {::lagoon::trim::adjust 3 0.7 1.25} {2 0}
test adjust-2 {residual below minus half a step moves it up} {::lagoon::trim::adjust 3 -0.7 1.25} {4 0}
test adjust-3 {residual within half a step keeps it} {::lagoon::trim::adjust -4 0.6 1.25} {-4 0}
test adjust-4 {sign change through zero} {::lagoon::trim::adjust 0 0.9 1.25} {-1 0}
test adjust-5 {held at +15 with a flag} {::lagoon::trim::adjust 15 -2.0 1.25} {15 1}
test adjust-6 {held at -15 with a flag} {::lagoon::trim::adjust -15 2.0 1.25} {-15 1}
test adjust-7 {garbled code fails} -body {::lagoon::trim::adjust 1.5 0.7 1.25} \
    -returnCodes error -match glob -result {*whole number*}

test encode-1 {-5 is sign 1, magnitude 0101} {::lagoon::trim::encode -5} {1 0 1 0 1}
test encode-2 {+10 is sign 0, magnitude 1010} {::lagoon::trim::encode 10} {0 1 0 1 0}
test encode-3 {zero is +0} {::lagoon::trim::encode 0} {0 0 0 0 0}
test encode-4 {16 does not wrap} -body {::lagoon::trim::encode 16} \
    -returnCodes error -match glob -result {encode: code '16' is outside -15..15}

# ---- a count as a tester's log writes it (R-6): decimal whatever its leading zeros or blanks; anything else refused
test form-1 {leading zeros are decimal, not octal: 02050 is 2050} {
    format %.4f [::lagoon::trim::offset_from_count 02050 4096]
} 0.8789
test form-2 {leading zeros on a count below half: 02046 is 2046 (not octal 1062)} {
    format %.4f [::lagoon::trim::offset_from_count 02046 4096]
} -0.8789
test form-3 {an octal-looking count with 8 or 9 in it is decimal: 0089 of 128} {
    format %.4f [::lagoon::trim::offset_from_count 0089 0128]
} 351.5625
test form-4 {blanks around a count and a window} {
    format %.4f [::lagoon::trim::offset_from_count "  2050 " "\t4096\n"]
} 0.8789
test form-5 {all zeros is zero} {::lagoon::trim::offset_from_count 0000 64} -900.0
test form-6 {unequal counts in both orders give opposite signs} {
    list [format %.4f [::lagoon::trim::offset_from_count 2052 4096]] \
         [format %.4f [::lagoon::trim::offset_from_count 2044 4096]]
} {1.7578 -1.7578}
test form-7 {hexadecimal refused} -body {::lagoon::trim::offset_from_count 0x800 4096} \
    -returnCodes error -result {offset_from_count: count '0x800' is not a decimal whole number}
test form-8 {a plus sign refused} -body {::lagoon::trim::offset_from_count +2048 4096} \
    -returnCodes error -result {offset_from_count: count '+2048' is not a decimal whole number}
test form-9 {a minus sign refused} -body {::lagoon::trim::offset_from_count -5 4096} \
    -returnCodes error -result {offset_from_count: count '-5' is not a decimal whole number}
test form-10 {a fraction refused} -body {::lagoon::trim::offset_from_count 2048.0 4096} \
    -returnCodes error -result {offset_from_count: count '2048.0' is not a decimal whole number}
test form-11 {an empty count refused} -body {::lagoon::trim::offset_from_count "" 4096} \
    -returnCodes error -result {offset_from_count: count '' is not a decimal whole number}
test form-12 {blanks alone refused} -body {::lagoon::trim::offset_from_count "   " 4096} \
    -returnCodes error -result {offset_from_count: count '   ' is not a decimal whole number}
test form-13 {an exponent refused} -body {::lagoon::trim::offset_from_count 2e3 4096} \
    -returnCodes error -result {offset_from_count: count '2e3' is not a decimal whole number}
test form-14 {a huge count refused, not an overflow} -body {::lagoon::trim::offset_from_count 99999999999999999999 4096} \
    -returnCodes error -result {offset_from_count: count '99999999999999999999' is out of range}
test form-15 {a window over the 13-bit counter refused} -body {::lagoon::trim::offset_from_count 10 8192} \
    -returnCodes error -result {offset_from_count: ncycles '8192' is outside 1..4096}
test form-16 {a zero window refused} -body {::lagoon::trim::offset_from_count 0 0000} \
    -returnCodes error -result {offset_from_count: ncycles '0000' is outside 1..4096}
test form-17 {hexadecimal window refused} -body {::lagoon::trim::offset_from_count 10 0x1000} \
    -returnCodes error -result {offset_from_count: ncycles '0x1000' is not a decimal whole number}

# ---- offsets, residuals and steps: decimal fixed point, within physical ranges
test mv-1 {leading zeros and blanks on an offset: -002.50 is -2.5} {::lagoon::trim::code_from_offset " -002.50 " 1.25} {2 0}
test mv-2 {leading zeros on a step: 01.25 is 1.25, 002.5 is 2.5} {
    list [::lagoon::trim::code_from_offset 10 01.25] [::lagoon::trim::code_from_offset 10 002.5]
} {{-8 0} {-4 0}}
test mv-3 {a leading point is a fraction} {::lagoon::trim::code_from_offset .7 1.25} {-1 0}
test mv-4 {hexadecimal offset refused} -body {::lagoon::trim::code_from_offset 0x10 1.25} \
    -returnCodes error -result {code_from_offset: offset '0x10' is not a decimal number of mV}
test mv-5 {empty offset refused} -body {::lagoon::trim::code_from_offset "" 1.25} \
    -returnCodes error -result {code_from_offset: offset '' is not a decimal number of mV}
test mv-6 {a lone point refused} -body {::lagoon::trim::code_from_offset . 1.25} \
    -returnCodes error -result {code_from_offset: offset '.' is not a decimal number of mV}
test mv-7 {inf refused} -body {::lagoon::trim::code_from_offset inf 1.25} \
    -returnCodes error -result {code_from_offset: offset 'inf' is not a decimal number of mV}
test mv-8 {an offset beyond full scale refused} -body {::lagoon::trim::code_from_offset 900.5 1.25} \
    -returnCodes error -result {code_from_offset: offset '900.5' is outside the physical range -900.0..900.0 mV}
test mv-9 {full scale itself clamps with a flag} {::lagoon::trim::code_from_offset -900 1.25} {15 1}
test mv-10 {an absurd step refused, no overflow or sign flip} -body {::lagoon::trim::code_from_offset 5 1e-300} \
    -returnCodes error -result {code_from_offset: step '1e-300' is not a decimal number of mV}
test mv-11 {a tiny step refused} -body {::lagoon::trim::code_from_offset 5 0.000001} \
    -returnCodes error -result {code_from_offset: step '0.000001' is outside the physical range 0.5..2.5 mV}
test mv-12 {a negative step refused} -body {::lagoon::trim::code_from_offset 5 -1.25} \
    -returnCodes error -result {code_from_offset: step '-1.25' is outside the physical range 0.5..2.5 mV}
test mv-13 {a step above the range refused} -body {::lagoon::trim::code_from_offset 5 3} \
    -returnCodes error -result {code_from_offset: step '3' is outside the physical range 0.5..2.5 mV}
test mv-14 {the step's range ends are taken} {
    list [::lagoon::trim::code_from_offset 5 0.5] [::lagoon::trim::code_from_offset 5 2.5]
} {{-10 0} {-2 0}}
test mv-15 {residual beyond full scale refused} -body {::lagoon::trim::adjust 3 -1000 1.25} \
    -returnCodes error -result {adjust: residual '-1000' is outside the physical range -900.0..900.0 mV}
test mv-16 {step refused in adjust too} -body {::lagoon::trim::adjust 3 0.7 25} \
    -returnCodes error -result {adjust: step '25' is outside the physical range 0.5..2.5 mV}

# ---- codes: signed decimal within +-15
test codeform-1 {a code with leading zeros and a sign} {::lagoon::trim::adjust -007 0.9 1.25} {-8 0}
test codeform-2 {+07 and -07 in both orders} {
    list [::lagoon::trim::encode +07] [::lagoon::trim::encode -07]
} {{0 0 1 1 1} {1 0 1 1 1}}
test codeform-3 {hexadecimal code refused} -body {::lagoon::trim::encode 0xf} \
    -returnCodes error -result {encode: code '0xf' is not a decimal whole number}
test codeform-4 {a code out of range refused in adjust} -body {::lagoon::trim::adjust 16 0.1 1.25} \
    -returnCodes error -result {adjust: code '16' is outside -15..15}
test codeform-5 {empty code refused} -body {::lagoon::trim::encode ""} \
    -returnCodes error -result {encode: code '' is not a decimal whole number}
test codeform-6 {010 is ten, not octal eight} {::lagoon::trim::encode 010} {0 1 0 1 0}

# ---- the command line a tester's script calls
test cli-1 {the command line reads a zero-padded count and exits 0} {
    exec tclsh [file join [file dirname [info script]] .. .. scripts trimcode.tcl] offset_from_count 02050 4096
} 0.87890625
test cli-2 {the command line refuses a hexadecimal count with rc 1 and the message} -body {
    exec tclsh [file join [file dirname [info script]] .. .. scripts trimcode.tcl] offset_from_count 0x800 4096
} -returnCodes error -result {trimcode: offset_from_count: count '0x800' is not a decimal whole number}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} { exit 1 }
