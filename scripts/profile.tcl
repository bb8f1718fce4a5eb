#!/usr/bin/env tclsh
# Spread of the low-range INL at every code over a set of mismatch samples, against the
# unary prediction sqrt(k (N - k) / N) sigma_u and its sampling band.
#
# Usage: profile.tcl RUN_FOLDER TABLE [PNG]. RUN_FOLDER holds one folder a sample, each
# with the sweep_low.txt and gmid_low.txt that bench/linearity.sp writes.

source [file join [file dirname [file normalize [info script]]] linearity.tcl]

namespace eval profile {
    variable units 63
    variable area 28.8        ;# um^2, unit source gate
    variable a_vt 7e-3        ;# V um, sg13_hv_nmos
    variable a_beta 5e-3      ;# um, sg13_hv_nmos
}

# UNIT SIGMA FROM GM/ID
proc profile::sigma_unit {gmid} {
    variable area
    variable a_vt
    variable a_beta
    if {![string is double -strict $gmid] || $gmid <= 0 || $gmid > 40} {
        error "gm/ID $gmid is not a plausible value in 1/V"
    }
    return [expr {sqrt($a_beta ** 2 + ($gmid * $a_vt) ** 2) / sqrt($area)}]
}

proc profile::predicted {code sigma_u} {
    variable units
    return [expr {sqrt($code * ($units - $code) / double($units)) * $sigma_u}]
}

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

proc profile::read_value {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set stream [open $path r]
    set text [string trim [read $stream]]
    close $stream
    if {![string is double -strict $text] || [string match -nocase *n* $text]} {
        error "$path does not hold one number: $text"
    }
    return $text
}

# ONE RUN FOLDER
proc profile::collect {folder} {
    set sweeps [lsort [glob -nocomplain -directory $folder */sweep_low.txt]]
    if {[llength $sweeps] == 0} {
        error "no sample folder with sweep_low.txt under $folder"
    }
    set profiles {}
    set gmids {}
    foreach sweep $sweeps {
        lappend profiles [linearity::inl [linearity::read_sweep $sweep]]
        lappend gmids [read_value [file join [file dirname $sweep] gmid_low.txt]]
    }
    return [list $profiles $gmids]
}

proc profile::main {arguments} {
    lassign $arguments folder table png
    if {$folder eq "" || $table eq ""} {
        error "usage: profile.tcl RUN_FOLDER TABLE \[PNG\]"
    }
    lassign [collect $folder] profiles gmids
    set count [llength $profiles]
    set gmid [expr {[tcl::mathop::+ {*}$gmids] / double($count)}]
    set sigma_u [sigma_unit $gmid]
    lassign [band $count] low high
    set spreads [spread $profiles]

    set stream [open $table w]
    puts $stream "# low-range INL spread over $count mismatch samples, from $folder"
    puts $stream [format "# gm/ID %.3f /V (mean of the samples' probes), sigma_u %.4f %%, band %.3f to %.3f" \
        $gmid [expr {100 * $sigma_u}] $low $high]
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

    if {$png ne ""} {
        set script [join [list \
            "set terminal pngcairo size 640,420 font 'sans,10'" \
            "set output '$png'" \
            "set xlabel 'code'" \
            "set ylabel 'sigma of INL (LSB)'" \
            "set xrange \[0:63\]" \
            "set grid" \
            "set key top right" \
            "plot '$table' using 1:4:5 with filledcurves fc rgb '#d8e4f0' title '99 % sampling band', \\" \
            "     '$table' using 1:3 with lines lc rgb '#1f4e79' lw 2 title 'predicted', \\" \
            "     '$table' using 1:2 with points pt 7 ps 0.5 lc rgb '#b03020' title '$count samples'"] \n]
        exec gnuplot << $script
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {profile::main $argv} message]} {
        puts stderr "profile: $message"
        exit 1
    }
}
