#!/usr/bin/env tclsh
# Spread of the low-range INL at every code over a set of mismatch samples, against the
# unary prediction sqrt(k (N - k) / N) sigma_u and its sampling band.
#
# Usage: profile.tcl RUN_FOLDER TABLE [PNG]. RUN_FOLDER holds one folder a sample, each
# with the sweep_low.txt and gmid_low.txt that bench/linearity.sp writes.
# profile.tcl --order PLAIN_FOLDER PERMUTED_FOLDER FIXTURE TABLE [PNG] compares the same
# samples swept in thermometer order and on the permuted static core of FIXTURE.

source [file join [file dirname [file normalize [info script]]] linearity.tcl]

namespace eval profile {
    namespace import ::linearity::sigma_unit
    variable first 8              ;# codes of the whole-curve ratio
    variable last 55
    variable trials 4000          ;# Monte Carlo of its band
    variable seed 1
}
interp alias {} ::profile::predicted {} ::linearity::inl_sigma

# SAMPLING BAND
# The 99 % interval of a sample standard deviation over n samples, as factors on the true
# sigma: sqrt(chi2(p, n - 1) / (n - 1)), with the Wilson-Hilferty approximation of the
# chi-square quantile.
proc profile::band {samples} {
    if {$samples < 3} {
        error "$samples samples are too few for a spread"
    }
    set dof [expr {$samples - 1}]
    set z 2.5758293
    set result {}
    foreach sign {-1 1} {
        set root [expr {1 - 2.0 / (9 * $dof) + $sign * $z * sqrt(2.0 / (9 * $dof))}]
        lappend result [expr {sqrt($root ** 3)}]
    }
    return $result
}

# SPREAD AT EACH CODE
# profiles is a list of INL lists, one a sample; returns the standard deviation at each
# code about the mean over samples.
proc profile::spread {profiles} {
    set count [llength $profiles]
    if {$count < 3} {
        error "$count samples are too few for a spread"
    }
    set length [llength [lindex $profiles 0]]
    set result {}
    for {set code 0} {$code < $length} {incr code} {
        set sum 0.0
        foreach profile $profiles {
            set sum [expr {$sum + [lindex $profile $code]}]
        }
        set mean [expr {$sum / $count}]
        set square 0.0
        foreach profile $profiles {
            set square [expr {$square + ([lindex $profile $code] - $mean) ** 2}]
        }
        lappend result [expr {sqrt($square / ($count - 1))}]
    }
    return $result
}

# WHOLE-CURVE RATIO
# Mean over codes 8 to 55 of the measured spread over the predicted one. Neighbouring
# codes share their samples, so the band of this mean comes from a Monte Carlo of the
# same statistic rather than from the band of one code.
proc profile::curve {spreads sigma_u} {
    variable first
    variable last
    if {[llength $spreads] <= $last} {
        error "[llength $spreads] codes are too few for the ratio over codes $first to $last"
    }
    set sum 0.0
    for {set code $first} {$code <= $last} {incr code} {
        set sum [expr {$sum + [lindex $spreads $code] / [predicted $code $sigma_u]}]
    }
    return [expr {$sum / ($last - $first + 1)}]
}

# Marsaglia's polar method. Box-Muller on Tcl's multiplicative congruential rand() would
# bend the tails (the Neave effect).
proc profile::gaussian {} {
    while 1 {
        set x [expr {2.0 * rand() - 1.0}]
        set y [expr {2.0 * rand() - 1.0}]
        set radius [expr {$x * $x + $y * $y}]
        if {$radius > 0.0 && $radius < 1.0} {
            return [expr {$x * sqrt(-2.0 * log($radius) / $radius)}]
        }
    }
}

# CURVE BAND
# The 99 % interval of the whole-curve ratio for a set of samples of 63 independent
# Gaussian units of relative sigma sigma_u, each trial measured as the bench's sweeps are
# (endpoint INL, spread at each code, ratio to the prediction). Returns the 0.5 % and
# 99.5 % points and the median.
proc profile::curve_band {samples sigma_u {count {}} {start {}}} {
    variable trials
    variable seed
    if {$count eq ""} {
        set count $trials
    }
    if {$start eq ""} {
        set start $seed
    }
    if {$count < 200} {
        error "$count trials are too few for a 99 % band"
    }
    if {![linearity::is_number $sigma_u] || $sigma_u <= 0 || $sigma_u > 0.1} {
        error "unit sigma $sigma_u is not a plausible fraction"
    }
    expr {srand($start)}
    set ratios {}
    for {set trial 0} {$trial < $count} {incr trial} {
        set profiles {}
        for {set sample 0} {$sample < $samples} {incr sample} {
            set current 0.0
            set currents [list $current]
            for {set unit 0} {$unit < 63} {incr unit} {
                set current [expr {$current + 1.0 + $sigma_u * [gaussian]}]
                lappend currents $current
            }
            lappend profiles [linearity::inl $currents]
        }
        lappend ratios [curve [spread $profiles] $sigma_u]
    }
    set ratios [lsort -real $ratios]
    set tail [expr {round(0.005 * $count)}]
    return [list [lindex $ratios [expr {$tail - 1}]] [lindex $ratios end-[expr {$tail - 1}]] \
        [lindex $ratios [expr {$count / 2}]]]
}

# ONE RUN FOLDER
# Returns the sample names, the low-range sweep of each and its probed gm/ID.
proc profile::read_set {folder} {
    set sweeps [lsort [glob -nocomplain -directory $folder */sweep_low.txt]]
    if {[llength $sweeps] == 0} {
        error "no sample folder with sweep_low.txt under $folder"
    }
    set names {}
    set sets {}
    set gmids {}
    foreach sweep $sweeps {
        lappend names [file tail [file dirname $sweep]]
        lappend sets [linearity::read_sweep $sweep]
        lappend gmids [linearity::read_value [file join [file dirname $sweep] gmid_low.txt]]
    }
    return [list $names $sets $gmids]
}

proc profile::collect {folder} {
    lassign [read_set $folder] names sets gmids
    set profiles {}
    foreach currents $sets {
        lappend profiles [linearity::inl $currents]
    }
    return [list $profiles $gmids]
}

proc profile::mean_sigma_unit {gmids} {
    set gmid [expr {[tcl::mathop::+ {*}$gmids] / double([llength $gmids])}]
    return [list $gmid [sigma_unit $gmid]]
}

# SWITCHING ORDER
# The bits of a static core in the order they switch in, read from the thresholds of its
# SUM-side gate sources, bon<bit> ... min(max(v(code) - <threshold>, 0), 1).
proc profile::switching_order {fixture name} {
    if {![file readable $fixture]} {
        error "fixture $fixture is missing"
    }
    set stream [open $fixture r]
    set lines [split [read $stream] \n]
    close $stream
    set first [lsearch -exact [lmap line $lines {lindex [split $line] 1}] $name]
    if {$first < 0 || ![string match ".subckt *" [lindex $lines $first]]} {
        error "$fixture has no .subckt $name"
    }
    set order {}
    for {set code 0} {$code < 63} {incr code} {
        lappend order {}
    }
    set found 0
    foreach line [lrange $lines $first end] {
        if {[string match ".ends*" $line]} {
            break
        }
        if {![string match "bon*" $line]} {
            continue
        }
        if {![regexp {^bon(\d+) .*v\(code\) - (\d+), 0\), 1\)} $line -> bit threshold]} {
            error "$fixture: no threshold in $line"
        }
        if {$bit > 62 || $threshold > 62 || [lindex $order $threshold] ne ""} {
            error "$fixture: bit $bit at code $threshold is not part of one order of 63 bits"
        }
        lset order $threshold $bit
        incr found
    }
    if {$found != 63} {
        error "$fixture: .subckt $name switches $found bits, not 63"
    }
    return $order
}

# Rebuilds a sweep as if its unit steps had been switched in another order. from and to
# list the bits in switching order, of the sweep and of the result.
proc profile::resum {currents from to} {
    set steps [dict create]
    set code 0
    foreach bit $from {
        dict set steps $bit [expr {[lindex $currents [expr {$code + 1}]] - [lindex $currents $code]}]
        incr code
    }
    set current [lindex $currents 0]
    set result [list $current]
    foreach bit $to {
        set current [expr {$current + [dict get $steps $bit]}]
        lappend result $current
    }
    return $result
}

# PLOT
# columns gives the table's columns of the prediction and of the two band edges, then a
# column and a title for each measured spread.
proc profile::plot {png table columns title} {
    lassign $columns expected band_low band_high
    set lines [list \
        "set terminal pngcairo size 640,420 font 'sans,10'" \
        "set output '$png'" \
        "set title \"$title\" font 'sans,9'" \
        "set xlabel 'code'" \
        "set ylabel 'sigma of INL (LSB)'" \
        "set xrange \[0:63\]" \
        "set grid" \
        "set key bottom center" \
        "plot '$table' using 1:$band_low:$band_high with filledcurves fc rgb '#d8e4f0' title '99 % band of one code', \\" \
        "     '$table' using 1:$expected with lines lc rgb '#1f4e79' lw 2 title 'predicted'"]
    set colours {#b03020 #208040}
    set index 0
    foreach {column name} [lrange $columns 3 end] {
        lset lines end "[lindex $lines end], \\"
        lappend lines "     '$table' using 1:$column with points pt 7 ps 0.5 lc rgb '[lindex $colours $index]' title '$name'"
        incr index
    }
    exec gnuplot << [join $lines \n]
}

# RECORD OF ONE SET
proc profile::record {folder table png} {
    variable first
    variable last
    variable trials
    variable seed
    lassign [collect $folder] profiles gmids
    set count [llength $profiles]
    lassign [mean_sigma_unit $gmids] gmid sigma_u
    lassign [band $count] low high
    set spreads [spread $profiles]
    set ratio [curve $spreads $sigma_u]
    lassign [curve_band $count $sigma_u] curve_low curve_high curve_median

    set stream [open $table w]
    puts $stream "# Generated by scripts/profile.tcl (make profile); do not edit."
    puts $stream "# low-range INL spread over $count mismatch samples, from $folder"
    puts $stream [format "# gm/ID %.3f /V (mean of the samples' probes), sigma_u %.4f %%, band of one code %.3f to %.3f" \
        $gmid [expr {100 * $sigma_u}] $low $high]
    puts $stream [format "# measured over predicted, mean over codes %d to %d: %.3f, 99 %% band %.3f to %.3f, median %.3f (%d trials, seed %d)" \
        $first $last $ratio $curve_low $curve_high $curve_median $trials $seed]
    puts $stream "# code sigma_lsb predicted_lsb band_low_lsb band_high_lsb"
    set outside 0
    set code 0
    foreach sigma $spreads {
        set expected [predicted $code $sigma_u]
        if {$code > 0 && $code < 63 && ($sigma < $low * $expected || $sigma > $high * $expected)} {
            incr outside
        }
        puts $stream [format "%d %.5f %.5f %.5f %.5f" $code $sigma $expected \
            [expr {$low * $expected}] [expr {$high * $expected}]]
        incr code
    }
    close $stream
    puts [format "profile.samples = %d" $count]
    puts [format "profile.sigma_u_pct = %.4f" [expr {100 * $sigma_u}]]
    puts [format "profile.mid_sigma_lsb = %.5f" [lindex $spreads 32]]
    puts [format "profile.mid_predicted_lsb = %.5f" [predicted 32 $sigma_u]]
    puts [format "profile.codes_outside_band = %d" $outside]
    puts [format "profile.curve_ratio = %.4f" $ratio]
    puts [format "profile.curve_band_low = %.4f" $curve_low]
    puts [format "profile.curve_band_high = %.4f" $curve_high]
    puts [format "profile.curve_in_band = %d" [expr {$ratio >= $curve_low && $ratio <= $curve_high}]]

    if {$png ne ""} {
        plot $png $table [list 3 4 5 2 "$count samples"] [format \
            "codes %d to %d: %.3f of the prediction, 99 %% band %.3f to %.3f" $first $last $ratio $curve_low $curve_high]
    }
}

# SWITCHING ORDER RECORD
# The same samples swept with the units in thermometer order and in a permuted order.
# Both sweeps must hold the same draws, so their full scales must agree; each is also
# summed again from its unit steps in the other's order.
proc profile::order_record {plain permuted fixture table png} {
    variable first
    variable last
    variable trials
    variable seed
    lassign [read_set $plain] names plain_sets gmids
    lassign [read_set $permuted] permuted_names permuted_sets
    if {$names ne $permuted_names} {
        error "$plain and $permuted do not hold the same samples"
    }
    set count [llength $names]
    set thermometer [switching_order $fixture static_core]
    set shuffled [switching_order $fixture static_core_permuted]
    if {[lindex $thermometer 0] != 0 || [lindex $shuffled 0] != 0} {
        error "bit 0 does not switch first in both cores of $fixture, so the booster senses its replica over other codes"
    }
    lassign [mean_sigma_unit $gmids] gmid sigma_u
    lassign [band $count] low high

    set worst_fs 0.0
    set worst_difference 0.0
    set sets {}
    foreach name $names plain_currents $plain_sets permuted_currents $permuted_sets {
        set full [lindex $plain_currents end]
        set difference [expr {abs([lindex $permuted_currents end] - $full) / $full}]
        if {$difference > $worst_fs} {
            set worst_fs $difference
        }
        if {$difference > 1e-9} {
            error "$name: full scale [lindex $permuted_currents end] of the permuted sweep is not $full, so the draws differ"
        }
        set profiles [list \
            [linearity::inl $plain_currents] \
            [linearity::inl $permuted_currents] \
            [linearity::inl [resum $permuted_currents $shuffled $thermometer]] \
            [linearity::inl [resum $plain_currents $thermometer $shuffled]]]
        foreach {measured rebuilt} {0 2 1 3} {
            foreach a [lindex $profiles $measured] b [lindex $profiles $rebuilt] {
                set worst_difference [expr {max($worst_difference, abs($a - $b))}]
            }
        }
        lappend sets $profiles
    }

    set labels {thermometer permuted permuted_in_thermometer_order thermometer_in_permuted_order}
    set columns {}
    set ratios {}
    foreach index {0 1 2 3} {
        set spreads [spread [lmap profiles $sets {lindex $profiles $index}]]
        lappend columns $spreads
        lappend ratios [curve $spreads $sigma_u]
    }
    lassign [curve_band $count $sigma_u] curve_low curve_high curve_median

    set stream [open $table w]
    puts $stream "# Generated by scripts/profile.tcl (make profile-order); do not edit."
    puts $stream "# low-range INL spread over $count mismatch samples swept in two switching orders"
    puts $stream "# thermometer order from $plain, permuted order from $permuted"
    puts $stream "# bits in the permuted switching order: $shuffled"
    puts $stream [format "# full scales agree to %.1e; INL rebuilt from unit steps differs from the sweep by %.2e LSB at most" \
        $worst_fs $worst_difference]
    puts $stream [format "# gm/ID %.3f /V, sigma_u %.4f %%, band of one code %.3f to %.3f" \
        $gmid [expr {100 * $sigma_u}] $low $high]
    puts $stream [format "# measured over predicted, mean over codes %d to %d, 99 %% band %.3f to %.3f, median %.3f (%d trials, seed %d):" \
        $first $last $curve_low $curve_high $curve_median $trials $seed]
    foreach label $labels ratio $ratios {
        puts $stream [format "#   %s %.3f" $label $ratio]
    }
    puts $stream "# code predicted_lsb band_low_lsb band_high_lsb [join [lmap label $labels {string cat $label _lsb}]]"
    for {set code 0} {$code < 64} {incr code} {
        set expected [predicted $code $sigma_u]
        set row [format "%d %.5f %.5f %.5f" $code $expected [expr {$low * $expected}] [expr {$high * $expected}]]
        foreach spreads $columns {
            append row [format " %.5f" [lindex $spreads $code]]
        }
        puts $stream $row
    }
    close $stream

    puts [format "order.samples = %d" $count]
    puts [format "order.fs_difference = %.3g" $worst_fs]
    puts [format "order.rebuilt_difference_lsb = %.3g" $worst_difference]
    foreach label $labels ratio $ratios {
        puts [format "order.%s_ratio = %.4f" $label $ratio]
    }
    puts [format "order.curve_band_low = %.4f" $curve_low]
    puts [format "order.curve_band_high = %.4f" $curve_high]

    if {$png ne ""} {
        plot $png $table [list 2 3 4 5 "thermometer order" 6 "permuted order"] [format \
            "codes %d to %d: thermometer %.3f, permuted %.3f, 99 %% band %.3f to %.3f" \
            $first $last [lindex $ratios 0] [lindex $ratios 1] $curve_low $curve_high]
    }
}

proc profile::main {arguments} {
    if {[lindex $arguments 0] eq "--order"} {
        lassign [lrange $arguments 1 end] plain permuted fixture table png
        if {$table eq "" || [llength $arguments] > 6} {
            error "usage: profile.tcl --order PLAIN_FOLDER PERMUTED_FOLDER FIXTURE TABLE \[PNG\]"
        }
        order_record $plain $permuted $fixture $table $png
        return
    }
    lassign $arguments folder table png
    if {$folder eq "" || $table eq "" || [llength $arguments] > 3} {
        error "usage: profile.tcl RUN_FOLDER TABLE \[PNG\]"
    }
    record $folder $table $png
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {profile::main $argv} message]} {
        puts stderr "profile: $message"
        exit 1
    }
}
