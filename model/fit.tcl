# ------------------------------------------------------------------------------
# fit.tcl : parameters of the Verilog-A model from block runs
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. bench measure.tcl]

namespace eval fit {
    # Boltzmann constant over the elementary charge, V/K
    variable k_over_q 8.617333262e-5

    # Held at the design estimate: over 0 to 70 C the n*UT*ln(K) term is
    # linear in T like the threshold difference, so the fit can only set
    # their sum and puts the rest into vtd_slope.
    variable nlnk 2.0

    # Reference points of the polynomials
    variable tnom 27.0
}

# ---- Linear least squares -----------------------------------------------------

# A finite number; Tcl takes nan and inf as doubles.
proc fit::is_number {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *n* $value]}]
}

# Least-squares solution of A x = b by Householder QR, A given as a list of
# rows. Columns are scaled to unit norm first, so that powers of temperature
# or frequency of very different size stay well conditioned.
proc fit::lstsq {rows rhs} {
    set m [llength $rows]
    if {$m == 0} { error "least squares with no equations" }
    set n [llength [lindex $rows 0]]
    if {$m < $n} { error "least squares with $m equations for $n unknowns" }
    if {[llength $rhs] != $m} { error "right-hand side has [llength $rhs] values for $m equations" }
    foreach value $rhs {
        if {![is_number $value]} { error "right-hand side holds '$value'" }
    }
    foreach row $rows {
        if {[llength $row] != $n} { error "ragged matrix" }
        foreach value $row {
            if {![is_number $value]} { error "matrix holds '$value'" }
        }
    }

    # column scaling
    set scales {}
    for {set j 0} {$j < $n} {incr j} {
        set sum 0.0
        foreach row $rows { set sum [expr {$sum + [lindex $row $j] ** 2}] }
        if {$sum == 0} { error "column $j of the fit is zero" }
        lappend scales [expr {sqrt($sum)}]
    }
    set a {}
    foreach row $rows {
        set scaled {}
        foreach value $row scale $scales { lappend scaled [expr {$value / $scale}] }
        lappend a $scaled
    }
    set b $rhs

    # Householder reflections, one column at a time
    for {set j 0} {$j < $n} {incr j} {
        set norm 0.0
        for {set i $j} {$i < $m} {incr i} {
            set norm [expr {$norm + [lindex $a $i $j] ** 2}]
        }
        set norm [expr {sqrt($norm)}]
        if {$norm < 1e-12} { error "fit is rank deficient at column $j" }
        set top [lindex $a $j $j]
        set alpha [expr {$top > 0 ? -$norm : $norm}]
        set v [list [expr {$top - $alpha}]]
        for {set i [expr {$j + 1}]} {$i < $m} {incr i} { lappend v [lindex $a $i $j] }
        set vv 0.0
        foreach x $v { set vv [expr {$vv + $x * $x}] }
        if {$vv == 0} { continue }
        for {set c $j} {$c < $n} {incr c} {
            set dot 0.0
            for {set i $j} {$i < $m} {incr i} {
                set dot [expr {$dot + [lindex $v [expr {$i - $j}]] * [lindex $a $i $c]}]
            }
            set factor [expr {2.0 * $dot / $vv}]
            for {set i $j} {$i < $m} {incr i} {
                lset a $i $c [expr {[lindex $a $i $c] - $factor * [lindex $v [expr {$i - $j}]]}]
            }
        }
        set dot 0.0
        for {set i $j} {$i < $m} {incr i} {
            set dot [expr {$dot + [lindex $v [expr {$i - $j}]] * [lindex $b $i]}]
        }
        set factor [expr {2.0 * $dot / $vv}]
        for {set i $j} {$i < $m} {incr i} {
            lset b $i [expr {[lindex $b $i] - $factor * [lindex $v [expr {$i - $j}]]}]
        }
    }

    # back substitution
    set x [lrepeat $n 0.0]
    for {set j [expr {$n - 1}]} {$j >= 0} {incr j -1} {
        set sum [lindex $b $j]
        for {set c [expr {$j + 1}]} {$c < $n} {incr c} {
            set sum [expr {$sum - [lindex $a $j $c] * [lindex $x $c]}]
        }
        lset x $j [expr {$sum / [lindex $a $j $j]}]
    }
    set result {}
    foreach value $x scale $scales { lappend result [expr {$value / $scale}] }
    return $result
}

# Largest absolute residual of A x - b.
proc fit::worst_residual {rows rhs x} {
    set worst 0.0
    foreach row $rows value $rhs {
        set sum 0.0
        foreach a $row c $x { set sum [expr {$sum + $a * $c}] }
        set worst [expr {max($worst, abs($sum - $value))}]
    }
    return $worst
}

# ---- Checks on tables ---------------------------------------------------------

proc fit::require_length {name values count} {
    if {[llength $values] < $count} {
        error "$name has [llength $values] points, at least $count needed"
    }
}

proc fit::distinct {values} {
    set seen {}
    foreach value $values {
        set key [format %.4g $value]
        if {$key ni $seen} { lappend seen $key }
    }
    return [llength $seen]
}

# ---- Core output --------------------------------------------------------------

# VREFC = vtd0 - vtd_slope*(T - tnom) + nlnk*UT + bow2*(T - tnom)^2
#         + bow3*(T - tnom)^3 + line*(VDD - vnom)
# from points of temperature (C), supply (V) and VREFC (V).
proc fit::core {temperatures supplies outputs vnom} {
    variable k_over_q
    variable nlnk
    variable tnom
    require_length "core table" $temperatures 8
    if {[llength $supplies] != [llength $temperatures] || [llength $outputs] != [llength $temperatures]} {
        error "core table columns differ in length"
    }
    if {[distinct $temperatures] < 5} { error "core table spans fewer than 5 temperatures" }
    if {[distinct $supplies] < 2} { error "core table has one supply only" }

    set rows {}
    set rhs {}
    foreach t $temperatures vdd $supplies vrefc $outputs {
        set dt [expr {$t - $tnom}]
        set ut [expr {$k_over_q * ($t + 273.15)}]
        lappend rows [list 1.0 [expr {-$dt}] [expr {$dt ** 2}] [expr {$dt ** 3}] [expr {$vdd - $vnom}]]
        lappend rhs [expr {$vrefc - $nlnk * $ut}]
    }
    set x [lstsq $rows $rhs]
    lassign $x vtd0 vtd_slope bow2 bow3 line
    return [dict create vtd0 $vtd0 vtd_slope $vtd_slope nlnk $nlnk bow2 $bow2 bow3 $bow3 \
        line $line vnom $vnom tnom $tnom residual [worst_residual $rows $rhs $x]]
}

proc fit::core_value {params t vdd} {
    variable k_over_q
    dict with params {
        set dt [expr {$t - $tnom}]
        return [expr {$vtd0 - $vtd_slope * $dt + $nlnk * $k_over_q * ($t + 273.15)
            + $bow2 * $dt ** 2 + $bow3 * $dt ** 3 + $line * ($vdd - $vnom)}]
    }
}

# ---- Buffer offset ------------------------------------------------------------

# offset = off0 + off1*(T - tnom) + off2*(T - tnom)^2 + off3*(T - tnom)^3
proc fit::offset {temperatures offsets} {
    variable tnom
    require_length "offset table" $temperatures 6
    if {[llength $offsets] != [llength $temperatures]} { error "offset table columns differ in length" }
    if {[distinct $temperatures] < 5} { error "offset table spans fewer than 5 temperatures" }
    set rows {}
    foreach t $temperatures {
        set dt [expr {$t - $tnom}]
        lappend rows [list 1.0 $dt [expr {$dt ** 2}] [expr {$dt ** 3}]]
    }
    set x [lstsq $rows $offsets]
    lassign $x off0 off1 off2 off3
    return [dict create off0 $off0 off1 $off1 off2 $off2 off3 $off3 \
        residual [worst_residual $rows $offsets $x]]
}

proc fit::offset_value {params t} {
    variable tnom
    set dt [expr {$t - $tnom}]
    dict with params {
        return [expr {$off0 + $off1 * $dt + $off2 * $dt ** 2 + $off3 * $dt ** 3}]
    }
}

# ---- Complex arithmetic -------------------------------------------------------

proc fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} { error "division by zero" }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc fit::cabs {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

# Polynomial c0 + c1 z + c2 z^2 + ... at complex z.
proc fit::cpoly {coefficients z} {
    set value {0.0 0.0}
    for {set k [expr {[llength $coefficients] - 1}]} {$k >= 0} {incr k -1} {
        set value [cmul $value $z]
        lset value 0 [expr {[lindex $value 0] + [lindex $coefficients $k]}]
    }
    return $value
}

# Roots of c0 + c1 z + ... + cn z^n by Durand-Kerner iteration, a bounded
# number of sweeps. Leading coefficients below 1e-12 of the largest are
# taken as zero (a root at infinity).
proc fit::roots {coefficients} {
    set largest 0.0
    foreach c $coefficients { set largest [expr {max($largest, abs($c))}] }
    if {$largest == 0} { error "roots of a zero polynomial" }
    while {[llength $coefficients] > 1 && abs([lindex $coefficients end]) < 1e-12 * $largest} {
        set coefficients [lrange $coefficients 0 end-1]
    }
    set degree [expr {[llength $coefficients] - 1}]
    if {$degree == 0} { return {} }
    set lead [lindex $coefficients end]
    set monic {}
    foreach c $coefficients { lappend monic [expr {double($c) / $lead}] }

    # start on a circle of the Cauchy bound
    set bound 1.0
    foreach c [lrange $monic 0 end-1] { set bound [expr {max($bound, 1.0 + abs($c))}] }
    set zs {}
    for {set k 0} {$k < $degree} {incr k} {
        set angle [expr {2.0 * acos(-1) * ($k + 0.25) / $degree + 0.4}]
        lappend zs [list [expr {0.5 * $bound * cos($angle)}] [expr {0.5 * $bound * sin($angle)}]]
    }
    for {set sweep 0} {$sweep < 500} {incr sweep} {
        set moved 0.0
        for {set k 0} {$k < $degree} {incr k} {
            set z [lindex $zs $k]
            set denominator {1.0 0.0}
            for {set j 0} {$j < $degree} {incr j} {
                if {$j == $k} { continue }
                set other [lindex $zs $j]
                set denominator [cmul $denominator [list [expr {[lindex $z 0] - [lindex $other 0]}] \
                    [expr {[lindex $z 1] - [lindex $other 1]}]]]
            }
            set step [cdiv [cpoly $monic $z] $denominator]
            lset zs $k [list [expr {[lindex $z 0] - [lindex $step 0]}] [expr {[lindex $z 1] - [lindex $step 1]}]]
            set moved [expr {max($moved, [cabs $step] / max(1e-300, [cabs $z]))}]
        }
        if {$moved < 1e-14} { break }
    }
    if {$moved > 1e-9} { error "root iteration did not converge" }
    return $zs
}

# Real coefficients of the monic-free polynomial with the given roots and
# constant term 1: prod(1 - z/r).
proc fit::from_roots {zs} {
    set coefficients {{1.0 0.0}}
    foreach r $zs {
        set factor [cdiv {-1.0 0.0} $r]
        set next [lrepeat [expr {[llength $coefficients] + 1}] {0.0 0.0}]
        for {set k 0} {$k < [llength $coefficients]} {incr k} {
            set c [lindex $coefficients $k]
            set sum [lindex $next $k]
            lset next $k [list [expr {[lindex $sum 0] + [lindex $c 0]}] [expr {[lindex $sum 1] + [lindex $c 1]}]]
            set product [cmul $c $factor]
            set sum [lindex $next [expr {$k + 1}]]
            lset next [expr {$k + 1}] [list [expr {[lindex $sum 0] + [lindex $product 0]}] \
                [expr {[lindex $sum 1] + [lindex $product 1]}]]
        }
        set coefficients $next
    }
    set real {}
    foreach c $coefficients { lappend real [lindex $c 0] }
    return $real
}

# ---- Supply rejection ---------------------------------------------------------

# Rational fit H(s) = N(s)/D(s) of an AC table, both of degree order in
# s/(2*pi*fnorm), D(0) = 1, by Sanathanan-Koerner iteration with relative
# weights, so that every decade counts alike. Unstable poles are reflected
# into the left half-plane and the numerator is fitted again.
proc fit::rational {frequencies real_parts imaginary_parts order fnorm} {
    require_length "AC table" $frequencies [expr {4 * $order + 4}]
    foreach f $frequencies {
        if {$f <= 0} { error "AC table holds frequency $f" }
    }
    set points {}
    foreach f $frequencies re $real_parts im $imaginary_parts {
        if {$re eq {} || $im eq {}} { error "AC table columns differ in length" }
        if {hypot($re, $im) == 0} { error "AC table holds a zero response at $f Hz" }
        lappend points [list [expr {$f / $fnorm}] $re $im]
    }

    # The first weights come from poles at fnorm, so that the highest powers
    # of s do not swamp the low frequencies before the first pass.
    set denominator [from_roots [lrepeat $order {-1.0 0.0}]]
    for {set pass 0} {$pass < 30} {incr pass} {
        set rows {}
        set rhs {}
        foreach point $points {
            lassign $point w re im
            set d [cabs [cpoly $denominator [list 0.0 $w]]]
            set weight [expr {1.0 / ($d * hypot($re, $im))}]
            # N(jw) - H D(jw) = H, unknowns b0..bn, a1..an
            lassign [power_rows $w $order $weight] real_row imag_row
            for {set k 1} {$k <= $order} {incr k} {
                lassign [cmul [list $re $im] [jpower $w $k]] hr hi
                lappend real_row [expr {-$weight * $hr}]
                lappend imag_row [expr {-$weight * $hi}]
            }
            lappend rows $real_row $imag_row
            lappend rhs [expr {$weight * $re}] [expr {$weight * $im}]
        }
        set x [lstsq $rows $rhs]
        set numerator [lrange $x 0 $order]
        set next [concat 1.0 [lrange $x [expr {$order + 1}] end]]
        set change 0.0
        foreach a $next b $denominator {
            set change [expr {max($change, abs($a - $b) / max(1e-30, abs($a)))}]
        }
        set denominator $next
        if {$change < 1e-9} { break }
    }

    # stable poles only
    set poles [roots $denominator]
    set reflected 0
    set stable {}
    foreach p $poles {
        if {[lindex $p 0] > 0} {
            lset p 0 [expr {-[lindex $p 0]}]
            incr reflected
        }
        lappend stable $p
    }
    if {$reflected} {
        set denominator [from_roots $stable]
        set numerator [numerator_for $points $denominator $order]
    }
    return [dict create numerator $numerator denominator $denominator fnorm $fnorm \
        poles $stable zeros [roots $numerator] reflected $reflected]
}

# (j w)^k
proc fit::jpower {w k} {
    set magnitude [expr {$w ** $k}]
    switch [expr {$k % 4}] {
        0 { return [list $magnitude 0.0] }
        1 { return [list 0.0 $magnitude] }
        2 { return [list [expr {-$magnitude}] 0.0] }
        3 { return [list 0.0 [expr {-$magnitude}]] }
    }
}

# Real and imaginary rows of weight * (jw)^k for k = 0..order, the numerator's
# columns of a least-squares fit at one frequency.
proc fit::power_rows {w order weight} {
    set real_row {}
    set imag_row {}
    for {set k 0} {$k <= $order} {incr k} {
        lassign [jpower $w $k] pr pi
        lappend real_row [expr {$weight * $pr}]
        lappend imag_row [expr {$weight * $pi}]
    }
    return [list $real_row $imag_row]
}

proc fit::numerator_for {points denominator order} {
    set rows {}
    set rhs {}
    foreach point $points {
        lassign $point w re im
        set d [cpoly $denominator [list 0.0 $w]]
        set weight [expr {1.0 / ([cabs $d] * hypot($re, $im))}]
        lassign [cmul [list $re $im] $d] target_re target_im
        lassign [power_rows $w $order $weight] real_row imag_row
        lappend rows $real_row $imag_row
        lappend rhs [expr {$weight * $target_re}] [expr {$weight * $target_im}]
    }
    return [lstsq $rows $rhs]
}

# Response of a rational fit at f, as {dB degrees}.
proc fit::response {fitted f} {
    set w [expr {$f / [dict get $fitted fnorm]}]
    set h [cdiv [cpoly [dict get $fitted numerator] [list 0.0 $w]] \
        [cpoly [dict get $fitted denominator] [list 0.0 $w]]]
    return [list [expr {20.0 * log10([cabs $h])}] \
        [expr {atan2([lindex $h 1], [lindex $h 0]) * 180.0 / acos(-1)}]]
}

# Largest error of a rational fit against its table, in dB and degrees.
proc fit::response_error {fitted frequencies real_parts imaginary_parts} {
    set worst_db 0.0
    set worst_deg 0.0
    foreach f $frequencies re $real_parts im $imaginary_parts {
        lassign [response $fitted $f] db deg
        set table_db [expr {20.0 * log10(hypot($re, $im))}]
        set table_deg [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        set phase [expr {fmod($deg - $table_deg + 540.0, 360.0) - 180.0}]
        set worst_db [expr {max($worst_db, abs($db - $table_db))}]
        set worst_deg [expr {max($worst_deg, abs($phase))}]
    }
    return [list $worst_db $worst_deg]
}

# Second-order sections of a set of roots, in Hz of s/(2*pi*fnorm) roots:
# {f q} pairs for 1 + s/(w*q) + sign*s^2/w^2, with f negative when the two
# roots lie on both sides of the axis (sign -1). Complex roots keep their
# conjugate, real roots are paired by size, and missing roots are put at
# 1e13 Hz, far above any frequency the model sees.
proc fit::sections {zs fnorm count} {
    set far [expr {-1e13 / $fnorm}]
    while {[llength $zs] < $count} { lappend zs [list $far 0.0] }
    if {[llength $zs] > $count} { error "[llength $zs] roots for $count" }

    set complex {}
    set real {}
    foreach z $zs {
        lassign $z re im
        if {abs($im) > 1e-6 * hypot($re, $im)} {
            if {$im > 0} { lappend complex [list $re $im] }
        } else {
            lappend real $re
        }
    }
    set real [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : (abs($a) > abs($b) ? 1 : 0)}}}} $real]
    if {[llength $real] % 2} { error "odd count of real roots" }

    set pairs {}
    foreach z $complex {
        lassign $z re im
        lappend pairs [list [expr {$re * $re + $im * $im}] [expr {2.0 * $re}]]
    }
    foreach {a b} $real {
        lappend pairs [list [expr {$a * $b}] [expr {$a + $b}]]
    }

    set result {}
    foreach pair [lsort -real -index 0 -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : (abs($a) > abs($b) ? 1 : 0)}}}} $pairs] {
        lassign $pair product sum
        set w [expr {sqrt(abs($product))}]
        if {abs($sum) < 1e-12 * $w} {
            set q [expr {$product > 0 ? 1e6 : -1e6}]
        } else {
            set q [expr {-$product / ($sum * $w)}]
        }
        set f [expr {($product < 0 ? -1.0 : 1.0) * $w * $fnorm}]
        lappend result [list $f $q]
    }
    return $result
}

# Supply-rejection parameters of the model from a rational fit of order 4.
proc fit::supply_rejection {fitted} {
    set fnorm [dict get $fitted fnorm]
    set numerator [dict get $fitted numerator]
    if {[llength [dict get $fitted denominator]] != 5} { error "the model takes a fit of order 4" }
    set dc [lindex $numerator 0]
    if {$dc == 0} { error "supply rejection fit has no DC gain" }
    lassign [sections [dict get $fitted poles] $fnorm 4] pole1 pole2
    lassign [sections [dict get $fitted zeros] $fnorm 4] zero1 zero2
    foreach pole [list $pole1 $pole2] {
        if {[lindex $pole 0] <= 0 || [lindex $pole 1] <= 0} { error "unstable pole pair $pole" }
    }
    return [dict create psr_dc $dc \
        psr_fp1 [lindex $pole1 0] psr_qp1 [lindex $pole1 1] \
        psr_fp2 [lindex $pole2 0] psr_qp2 [lindex $pole2 1] \
        psr_fz1 [lindex $zero1 0] psr_qz1 [lindex $zero1 1] \
        psr_fz2 [lindex $zero2 0] psr_qz2 [lindex $zero2 1]]
}

# Response of the model's sections at f, as {dB degrees}, to check the
# pairing against the rational fit.
proc fit::sections_response {params f} {
    set s [list 0.0 [expr {2.0 * acos(-1) * $f}]]
    set h [list [dict get $params psr_dc] 0.0]
    foreach {fz qz fp qp} [list psr_fz1 psr_qz1 psr_fp1 psr_qp1 psr_fz2 psr_qz2 psr_fp2 psr_qp2] {
        set wz [expr {2.0 * acos(-1) * abs([dict get $params $fz])}]
        set sign [expr {[dict get $params $fz] < 0 ? -1.0 : 1.0}]
        set wp [expr {2.0 * acos(-1) * [dict get $params $fp]}]
        set n [cpoly [list 1.0 [expr {1.0 / ($wz * [dict get $params $qz])}] [expr {$sign / ($wz * $wz)}]] $s]
        set d [cpoly [list 1.0 [expr {1.0 / ($wp * [dict get $params $qp])}] [expr {1.0 / ($wp * $wp)}]] $s]
        set h [cmul $h [cdiv $n $d]]
    }
    return [list [expr {20.0 * log10([cabs $h])}] [expr {atan2([lindex $h 1], [lindex $h 0]) * 180.0 / acos(-1)}]]
}

# ---- Start-up -------------------------------------------------------------------

# Lowest supply of a valid reference, from a DC sweep of the supply downwards:
# where VREF first leaves the band of tolerance around its value at the top
# of the sweep, interpolated.
proc fit::run_supply {supplies outputs tolerance} {
    require_length "supply sweep" $supplies 10
    if {[llength $outputs] != [llength $supplies]} { error "supply sweep columns differ in length" }
    if {[lindex $supplies 0] <= [lindex $supplies end]} { error "supply sweep does not fall" }
    set top [lindex $outputs 0]
    set band [expr {$tolerance * abs($top)}]
    set previous {}
    foreach s $supplies v $outputs {
        set distance [expr {abs($v - $top) - $band}]
        if {$distance > 0} {
            if {$previous eq {}} { error "reference outside its band at the top of the sweep" }
            lassign $previous s0 d0
            return [expr {$s0 + ($s - $s0) * $d0 / ($d0 - $distance)}]
        }
        set previous [list $s $distance]
    }
    error "reference stays within its band down to [format %.3f [lindex $supplies end]] V"
}

# ---- Brown-out trips ------------------------------------------------------------

# Supply at which BOD_OK crosses half the supply in a DC sweep, interpolated.
# Exactly one crossing in the expected direction is allowed.
proc fit::trip {supplies bod_ok direction} {
    require_length "trip sweep" $supplies 10
    set levels [measure::logic_levels $supplies]
    set edges [measure::crossings $supplies $bod_ok $levels]
    if {[llength $edges] != 1} {
        error "trip sweep has [llength $edges] crossings of BOD_OK, expected one"
    }
    lassign [lindex $edges 0] supply edge
    if {$edge ne $direction} { error "BOD_OK makes a $edge edge, expected $direction" }
    return $supply
}

# The powered part of a ramp up and down (supply from 0.3 V) and its PG
# edges, judged against half the supply; exactly one rise and one fall.
# Returns the times, supplies, VREF and edges as a dict.
proc fit::ramp_edges {path} {
    set table [measure::read_table $path]
    set ramp [dict create times {} supplies {} references {}]
    set flags {}
    foreach t [measure::column $table time] s [measure::column $table v(vdd)] \
            r [measure::column $table v(vref)] pg [measure::column $table v(pg)] {
        if {$s < 0.3} { continue }
        dict lappend ramp times $t
        dict lappend ramp supplies $s
        dict lappend ramp references $r
        lappend flags $pg
    }
    set times [dict get $ramp times]
    if {[llength $times] < 2} { error "$path never reaches 0.3 V" }
    set edges [measure::crossings $times $flags [measure::logic_levels [dict get $ramp supplies]]]
    if {[measure::count_edges $edges rise] != 1 || [measure::count_edges $edges fall] != 1} {
        error "PG made [llength $edges] edges in $path, expected one rise and one fall"
    }
    dict set ramp rise [measure::first_edge $edges rise]
    dict set ramp fall [measure::first_edge $edges fall]
    return $ramp
}

# Supply at the one PG rise and the one PG fall of a ramp up and down.
proc fit::pg_edges {path} {
    set ramp [ramp_edges $path]
    lmap direction {rise fall} {
        measure::value_at [dict get $ramp times] [dict get $ramp supplies] [dict get $ramp $direction]
    }
}

# The supply at PG's rise less the trip that the model's own VREF sets there
# (VREF / k_rise), and the same at the fall (VREF / k_fall), in volts. Below
# vdd_run VREF is short of its value, so the trips move with it.
proc fit::pg_edge_errors {path k_rise k_fall} {
    set ramp [ramp_edges $path]
    set times [dict get $ramp times]
    lmap direction {rise fall} ratio [list $k_rise $k_fall] {
        set t [dict get $ramp $direction]
        expr {[measure::value_at $times [dict get $ramp supplies] $t]
              - [measure::value_at $times [dict get $ramp references] $t] / $ratio}
    }
}

# ---- Parameter file -------------------------------------------------------------

proc fit::write_params {path corner params} {
    set handle [open $path w]
    puts $handle "* Generated by model/fit.tcl from the block runs of corner $corner."
    puts $handle "* Do not edit or commit: model/bench.tcl writes it again on every run."
    puts $handle ""
    if {[dict exists $params comments]} {
        foreach line [dict get $params comments] { puts $handle "* $line" }
        puts $handle ""
    }
    puts $handle ".model hairline_vref_fit hairline_vref"
    foreach name {tnom vnom vtd0 vtd_slope nlnk bow2 bow3 line off0 off1 off2 off3 gm islew cload
                  psr_dc psr_fp1 psr_qp1 psr_fp2 psr_qp2 psr_fz1 psr_qz1 psr_fz2 psr_qz2
                  vdd_start vdd_run t_start t_release k_rise k_fall} {
        if {![dict exists $params $name]} {
            close $handle
            file delete $path
            error "parameter $name was not fitted"
        }
        set value [dict get $params $name]
        if {![is_number $value]} {
            close $handle
            file delete $path
            error "parameter $name is '$value'"
        }
        puts $handle [format "+ %-10s = %.10g" $name $value]
    }
    close $handle
}

# Parameters back from a file written by write_params.
proc fit::read_params {path} {
    if {![file readable $path]} { error "no parameter file $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {\.model\s+hairline_vref_fit\s+hairline_vref} $text]} {
        error "parameter file $path has no model card"
    }
    set params [dict create]
    foreach {- name value} [regexp -all -inline -line {^\+\s*(\w+)\s*=\s*(\S+)\s*$} $text] {
        if {![is_number $value]} { error "parameter $name is '$value' in $path" }
        dict set params $name $value
    }
    return $params
}
