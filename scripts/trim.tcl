namespace eval trim {
    variable codes 16
}

proc trim::code {value} {
    variable codes
    if {![string is integer -strict $value] || $value < 0 || $value >= $codes} {
        error "trim: code '$value' is not an integer from 0 to [expr {$codes - 1}]"
    }
    return [expr {int($value)}]
}

# t0 first
proc trim::bits {value} {
    set value [code $value]
    list [expr {$value & 1}] [expr {($value >> 1) & 1}] \
        [expr {($value >> 2) & 1}] [expr {($value >> 3) & 1}]
}

proc trim::number {name value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
        error "trim: $name '$value' is not a positive number"
    }
    return $value
}

# Ton grows with C, so with the code; a fall or a flat pair is an error
proc trim::slope {code_a ton_a code_b ton_b} {
    set code_a [code $code_a]
    set code_b [code $code_b]
    number "ton at code $code_a" $ton_a
    number "ton at code $code_b" $ton_b
    if {$code_a == $code_b} {
        error "trim: both runs are at code $code_a"
    }
    set slope [expr {($ton_b - $ton_a)/double($code_b - $code_a)}]
    if {$slope <= 0} {
        error "trim: ton falls or stays flat from code $code_a to $code_b"
    }
    return $slope
}

# nearest code on the line through two runs, held to the array
proc trim::solve {code_a ton_a code_b ton_b target} {
    variable codes
    number target $target
    set slope [slope $code_a $ton_a $code_b $ton_b]
    set code [expr {round($code_a + ($target - $ton_a)/$slope)}]
    return [expr {max(0, min($codes - 1, $code))}]
}

# the neighbour to try after a check, or {} when the check is within half a step
proc trim::neighbour {code ton target slope} {
    variable codes
    set code [code $code]
    number ton $ton
    number target $target
    number slope $slope
    set error [expr {$target - $ton}]
    if {abs($error) <= $slope/2} {
        return {}
    }
    set next [expr {$error > 0 ? $code + 1 : $code - 1}]
    if {$next < 0 || $next >= $codes} {
        return {}
    }
    return $next
}

# of two checked codes, the one nearer the target (the first on a tie)
proc trim::nearer {target code_a ton_a code_b ton_b} {
    number target $target
    number ton $ton_a
    number ton $ton_b
    if {abs($ton_b - $target) < abs($ton_a - $target)} {
        return [code $code_b]
    }
    return [code $code_a]
}
