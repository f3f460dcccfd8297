namespace eval balance {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable minimum_points 5
}

proc balance::thermal_voltage {temp} {
    variable boltzmann
    variable charge
    expr {$boltzmann * ($temp + 273.15) / $charge}
}

proc balance::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        return -code error "$what is '$value', not a number"
    }
    return $value
}

# Fit log10(current) against gate voltage over the points with low <= vgs <= high whose current is at least floor.
# Returns the slope S in mV/decade, the intercept at vgs = 0 in log10(A), the number of points used and the largest
# residual in decades. The fit fails when fewer than minimum_points remain or when they span less than half the window,
# because a slope taken from the top corner of a window says nothing about the rest of it.
proc balance::slope {vgs currents low high floor} {
    variable minimum_points
    if {[llength $vgs] != [llength $currents]} {
        return -code error "slope: [llength $vgs] voltages against [llength $currents] currents"
    }
    if {$high <= $low} {
        return -code error "slope: empty window from $low to $high V"
    }

    set xs {}
    set ys {}
    foreach v $vgs i $currents {
        number $v "slope: a gate voltage"
        number $i "slope: a current"
        if {$v < $low - 1e-9 || $v > $high + 1e-9 || $i < $floor} {
            continue
        }
        lappend xs $v
        lappend ys [expr {log10($i)}]
    }

    set count [llength $xs]
    if {$count < $minimum_points} {
        return -code error "slope: $count points at or above [format %g $floor] A between $low and $high V, fewer than $minimum_points"
    }
    set span [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    if {$span < ($high - $low) / 2.0 - 1e-9} {
        return -code error "slope: the points at or above [format %g $floor] A span [format %.3f $span] V of the window from $low to $high V"
    }

    # least squares
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set gradient [expr {$sxy / $sxx}]
    if {$gradient <= 0} {
        return -code error "slope: the current does not rise with the gate voltage between $low and $high V"
    }
    set intercept [expr {$mean_y - $gradient * $mean_x}]

    set residual 0.0
    foreach x $xs y $ys {
        set residual [expr {max($residual, abs($y - $intercept - $gradient * $x))}]
    }
    dict create s_mv [expr {1000.0 / $gradient}] intercept $intercept points $count residual $residual
}

# The input voltage at which a transfer curve crosses Vout = Vin, by linear interpolation between the two points
# around the crossing. A curve with no crossing, or with more than one, has no switching point.
proc balance::switching_point {vin vout} {
    if {[llength $vin] != [llength $vout]} {
        return -code error "switching point: [llength $vin] inputs against [llength $vout] outputs"
    }
    if {[llength $vin] < 2} {
        return -code error "switching point: a curve of [llength $vin] points"
    }

    set differences {}
    foreach x $vin y $vout {
        number $x "switching point: an input"
        number $y "switching point: an output"
        lappend differences [expr {$y - $x}]
    }

    set crossings {}
    set last [expr {[llength $differences] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set d0 [lindex $differences $i]
        set d1 [lindex $differences $i+1]
        if {$d0 == 0} {
            lappend crossings [lindex $vin $i]
        } elseif {($d0 > 0 && $d1 < 0) || ($d0 < 0 && $d1 > 0)} {
            set x0 [lindex $vin $i]
            set x1 [lindex $vin $i+1]
            lappend crossings [expr {$x0 + $d0 * ($x1 - $x0) / ($d0 - $d1)}]
        }
    }
    if {[lindex $differences end] == 0} {
        lappend crossings [lindex $vin end]
    }

    if {[llength $crossings] == 0} {
        return -code error "switching point: the curve never crosses Vout = Vin"
    }
    if {[llength $crossings] > 1} {
        return -code error "switching point: the curve crosses Vout = Vin [llength $crossings] times"
    }
    return [lindex $crossings 0]
}

# Analyzing and Modeling Process Balance for Sub-threshold Circuit Design, section 5, eq. (4), with S in mV/decade.
proc balance::vm_eq4 {vdd s_mv ioff_p ioff_n} {
    foreach {value what} [list $vdd VDD $s_mv S $ioff_p "the pfet off-current" $ioff_n "the nfet off-current"] {
        number $value "eq. (4): $what"
        if {$value <= 0} {
            return -code error "eq. (4): $what is $value, not positive"
        }
    }
    expr {$vdd / 2.0 + $s_mv / 2000.0 * log10(double($ioff_p) / $ioff_n)}
}

# DIBL and the current prefactor of a device from its fits at two drain voltages, for the weak-inversion current
#   I = A * 10^((VGS + eta VDS) / S) * (1 - exp(-VDS / Vth))
# The intercepts are log10(I) at VGS = 0. S is the slope of the fit at the higher drain voltage.
proc balance::device {s_mv intercept_high vds_high intercept_low vds_low temp} {
    if {$vds_high <= $vds_low} {
        return -code error "device: the drain voltages $vds_high and $vds_low V are not in order"
    }
    set vth [thermal_voltage $temp]
    set s [expr {$s_mv / 1000.0}]
    set rolloff_high [expr {log10(1 - exp(-$vds_high / $vth))}]
    set rolloff_low [expr {log10(1 - exp(-$vds_low / $vth))}]
    set eta [expr {$s * (($intercept_high - $intercept_low) - ($rolloff_high - $rolloff_low)) / ($vds_high - $vds_low)}]
    set prefactor [expr {$intercept_high - $eta * $vds_high / $s - $rolloff_high}]
    dict create s_mv $s_mv eta $eta log10_a $prefactor
}

# The right-hand side of eq. (2) of the same section, for a trial VM. n and p are dicts from balance::device. The
# second and third terms of eq. (2) are the one term nn np Vth ln(Ap / An), because A holds (W/L) I0 exp(-VT / (n Vth)).
proc balance::eq2_right {vm vdd temp n p} {
    set vth [thermal_voltage $temp]
    set nn [expr {[dict get $n s_mv] / 1000.0 / ($vth * log(10))}]
    set np [expr {[dict get $p s_mv] / 1000.0 / ($vth * log(10))}]
    set eta_n [dict get $n eta]
    set eta_p [dict get $p eta]
    set ratio [expr {([dict get $p log10_a] - [dict get $n log10_a]) * log(10)}]
    set rolloff [expr {log((1 - exp(($vm - $vdd) / $vth)) / (1 - exp(-$vm / $vth)))}]
    set denominator [expr {$nn * (1 + $eta_p) + $np * (1 + $eta_n)}]
    expr {($vdd * $nn * (1 + $eta_p) + $nn * $np * $vth * $ratio + $nn * $np * $vth * $rolloff) / $denominator}
}

# Solve VM = eq2_right(VM) by bisection. VM minus the right-hand side rises strictly from minus to plus infinity across
# (0, VDD), so the root is unique.
proc balance::vm_eq2 {vdd temp n p} {
    set low [expr {$vdd * 1e-9}]
    set high [expr {$vdd * (1 - 1e-9)}]
    if {$low - [eq2_right $low $vdd $temp $n $p] >= 0 || $high - [eq2_right $high $vdd $temp $n $p] <= 0} {
        return -code error "eq. (2): no root between 0 and $vdd V"
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {$middle - [eq2_right $middle $vdd $temp $n $p] > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# Whether a PBF lies closer to 1 than the reference, by |log10 PBF|, and whether it lies on the other side of 1.
proc balance::direction {reference pbf} {
    foreach value [list $reference $pbf] {
        number $value "direction: a PBF"
        if {$value <= 0} {
            return -code error "direction: a PBF of $value"
        }
    }
    set before [expr {abs(log10($reference))}]
    set after [expr {abs(log10($pbf))}]
    if {$after < $before} {
        set word towards
    } elseif {$after > $before} {
        set word away
    } else {
        set word unchanged
    }
    if {($reference - 1) * ($pbf - 1) < 0} {
        append word ", inverted"
    }
    return $word
}

# Whether a device is fast or slow at a corner, from its on-current there and at the typical corner.
proc balance::speed {current typical} {
    number $current "speed: a current"
    number $typical "speed: a current"
    if {$current <= 0 || $typical <= 0} {
        return -code error "speed: an on-current of [expr {min($current, $typical)}] A"
    }
    expr {$current > $typical ? "fast" : $current < $typical ? "slow" : "typical"}
}

# Mean and largest error of a list of {simulated predicted} pairs, in mV and in % of the simulated value.
proc balance::errors {pairs} {
    if {[llength $pairs] == 0} {
        return -code error "errors: no points"
    }
    set sum_mv 0.0
    set sum_percent 0.0
    set max_mv 0.0
    set max_percent 0.0
    foreach pair $pairs {
        lassign $pair simulated predicted
        number $simulated "errors: a simulated value"
        number $predicted "errors: a predicted value"
        if {$simulated <= 0} {
            return -code error "errors: a simulated value of $simulated V"
        }
        set mv [expr {abs($predicted - $simulated) * 1000}]
        set percent [expr {abs($predicted - $simulated) / $simulated * 100}]
        set sum_mv [expr {$sum_mv + $mv}]
        set sum_percent [expr {$sum_percent + $percent}]
        set max_mv [expr {max($max_mv, $mv)}]
        set max_percent [expr {max($max_percent, $percent)}]
    }
    set count [llength $pairs]
    dict create count $count mean_mv [expr {$sum_mv / $count}] max_mv $max_mv \
        mean_percent [expr {$sum_percent / $count}] max_percent $max_percent
}
