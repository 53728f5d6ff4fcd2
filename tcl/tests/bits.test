# ----------------------------------------------------------------------------
# bits.test   bit statistics against sequences worked by hand
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here .. .. tests cases]
source [file join $here .. bits.tcl]

proc near {value expected} {
    expr {abs($value - $expected) < 1e-12}
}

proc case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test bits-alternating {alternating sequence: half ones, lag-1 of -(n-1)/n} -body {
    set bits 0101010101
    list [near [bits::ones_fraction $bits] 0.5] [near [bits::lag1 $bits] -0.9]
} -result {1 1}

test bits-constant-one {constant one: ones fraction 1} -body {
    bits::ones_fraction 1111111111
} -result 1.0

test bits-constant-lag {constant one: no lag-1 correlation} -body {
    bits::lag1 1111111111
} -returnCodes error -match glob -result {*constant*}

# 110100: deviations +-1/2, neighbour products sum to -1/4, variance sum 6/4
test bits-by-hand {110100 by hand: lag-1 of -1/6} -body {
    list [near [bits::ones_fraction 110100] 0.5] [near [bits::lag1 110100] [expr {-1.0 / 6}]]
} -result {1 1}

# 1100: products +1/4 -1/4 +1/4 over a variance sum of 1
test bits-runs {1100 by hand: lag-1 of +1/4} -body {
    near [bits::lag1 1100] 0.25
} -result 1

# 1110: mean 3/4, products 1/16 1/16 -3/16, variance sum 3/4. A mean
# taken as 1/2 would give +1/4.
test bits-more-ones {1110 by hand: ones 3/4, lag-1 of -1/12} -body {
    list [near [bits::ones_fraction 1110] 0.75] [near [bits::lag1 1110] [expr {-1.0 / 12}]]
} -result {1 1}

test bits-more-zeros {0001, the complement: ones 1/4, the same lag-1} -body {
    list [near [bits::ones_fraction 0001] 0.25] [near [bits::lag1 0001] [expr {-1.0 / 12}]]
} -result {1 1}

test bits-both-orders {1110 and 0111 give the same statistics} -body {
    list [near [bits::lag1 0111] [bits::lag1 1110]] \
         [near [bits::ones_fraction 0111] [bits::ones_fraction 1110]]
} -result {1 1}

test bits-parse {generator output read across lines, other lines ignored} -body {
    bits::parse [case bits_good.txt]
} -result 0110100111

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

test bits-missing {output with no bits} -body {
    bits::parse [case bits_missing.txt]
} -returnCodes error -match glob -result {*no bits*}

test bits-no-count {output cut before its count} -body {
    bits::parse [case bits_cut.txt]
} -returnCodes error -match glob -result {*no count*}

test bits-short {count larger than the bits read} -body {
    bits::parse [case bits_short.txt]
} -returnCodes error -match glob -result {*against a count*}

test bits-garbled {a character other than 0 and 1} -body {
    bits::parse [case bits_garbled.txt]
} -returnCodes error -match glob -result {*garbled*}

test bits-empty {empty output} -body {
    bits::parse {}
} -returnCodes error -match glob -result {*no count*}

test bits-garbled-statistics {statistics of a garbled sequence} -body {
    bits::ones_fraction 01x1
} -returnCodes error -match glob -result {*other than 0 and 1*}

test bits-one-bit {lag-1 of a single bit} -body {
    bits::lag1 1
} -returnCodes error -match glob -result {*2 bits needed*}

# ----------------------------------------------------------------------------
# Pair counts, discard fraction and lag-1 floor
# ----------------------------------------------------------------------------

test bits-counts {pairs and dropped read from the generator's output} -body {
    bits::counts "bits 0101\ncount 4\npairs 5\ndropped 1\nrefreshes 0\n"
} -result {pairs 5 dropped 1}

test bits-counts-missing {no dropped line} -body {
    bits::counts "count 4\npairs 5\n"
} -returnCodes error -match glob -result {*no dropped line*}

test bits-counts-garbled {a count that is not a whole number} -body {
    bits::counts "pairs 5\ndropped 1.5\n"
} -returnCodes error -match glob -result {*not a whole number*}

test bits-counts-twice {pairs given twice} -body {
    bits::counts "pairs 5\npairs 5\ndropped 1\n"
} -returnCodes error -match glob -result {*twice*}

# exp(-1520/500) = 0.04783 of intervals pass 1.52 us, and a pair is lost
# when either does: 2 q - q^2
test bits-discarded {0.09338 of pairs at 500 ns mean and 1.52 us} -body {
    set fraction [bits::discarded 500.0 1520.0]
    list [expr {abs($fraction - 0.0933816) < 1e-6}] \
         [expr {abs($fraction - 0.0478349) > 0.01}]
} -result {1 1}

test bits-discarded-bad {a mean of zero fails} -body {
    bits::discarded 0 1520
} -returnCodes error -match glob -result {*must be positive*}

test bits-floor {10^6 bits: lag-1 floor of 0.001} -body {
    near [bits::lag1_floor 1000000] 0.001
} -result 1

test bits-floor-garbled {a count that is not a number} -body {
    bits::lag1_floor 1e6x
} -returnCodes error -match glob -result {*no lag-1 floor*}

cleanupTests
