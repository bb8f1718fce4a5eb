#!/usr/bin/env tclsh
# Yield of the low-range INL from mismatch draws of the real-number model, against the
# Brownian-bridge prediction and the transistor mismatch samples.
#
# Usage: inl_yield.tcl [--draws N] [--jobs N] BENCH WORK DOC PNG CORNER SEED SAMPLES PARAMS ...
# with one group of CORNER SEED SAMPLES PARAMS a corner. SAMPLES is the linearity bench's
# run folder with one folder a sample, PARAMS the corner's nominal parameter file.

source [file join [file dirname [file normalize [info script]]] profile.tcl]

namespace eval inl_yield {
    variable units 63
    variable limits {0.5 0.25}          ;# LSB, inl_low and its stretch row
    variable confidence 0.99
    variable draws 1000
    variable jobs 2
    variable correction 0.5826          ;# -zeta(1/2) / sqrt(2 pi), discrete sampling of a bridge
}

# KOLMOGOROV DISTRIBUTION
# P(sup |B(t)| <= x) for a Brownian bridge B on [0, 1]. The alternating series of the
# tail converges slowly below x = 1, where the theta-function form is used instead. The
# tail is kept on its own because it falls far below the rounding of 1 - tail.
proc inl_yield::kolmogorov_tail {x} {
    if {![linearity::is_number $x]} {
        error "Kolmogorov argument $x is not a number"
    }
    if {$x <= 0} {
        return 1.0
    }
    set pi [expr {acos(-1)}]
    set sum 0.0
    if {$x < 1.0} {
        for {set k 1} {$k < 100} {incr k} {
            set term [expr {exp(-((2 * $k - 1) ** 2) * $pi * $pi / (8.0 * $x * $x))}]
            set sum [expr {$sum + $term}]
            if {$term < 1e-18} {
                break
            }
        }
        return [expr {1.0 - sqrt(2 * $pi) / $x * $sum}]
    }
    for {set k 1} {$k < 100} {incr k} {
        set term [expr {exp(-2.0 * $k * $k * $x * $x)}]
        set sum [expr {$sum + ($k % 2 ? $term : -$term)}]
        if {$term < 1e-18 * $sum} {
            break
        }
    }
    return [expr {2.0 * $sum}]
}

proc inl_yield::kolmogorov {x} {
    return [expr {1.0 - [kolmogorov_tail $x]}]
}

proc inl_yield::kolmogorov_inverse {probability} {
    if {![linearity::is_number $probability] || $probability <= 0 || $probability >= 1} {
        error "probability $probability is not between 0 and 1"
    }
    set lower 0.0
    set upper 10.0
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {0.5 * ($lower + $upper)}]
        if {[kolmogorov $middle] < $probability} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return [expr {0.5 * ($lower + $upper)}]
}

# BRIDGE PREDICTION
# The endpoint INL of N independent units of relative sigma sigma_u is sigma_u sqrt(N)
# times a Brownian bridge, sampled at N + 1 codes. Sampled codes miss part of the
# continuous maximum, which the correction of 0.5826 unit sigma takes back.
# Returns the share of parts outside the limit.
proc inl_yield::bridge_shortfall {limit sigma_u {discrete 0}} {
    variable units
    variable correction
    check_sigma $sigma_u
    set x [expr {$limit / ($sigma_u * sqrt($units))}]
    if {$discrete} {
        set x [expr {$x + $correction / sqrt($units)}]
    }
    return [kolmogorov_tail $x]
}

proc inl_yield::bridge_yield {limit sigma_u {discrete 0}} {
    return [expr {1.0 - [bridge_shortfall $limit $sigma_u $discrete]}]
}

proc inl_yield::bridge_quantile {probability sigma_u {discrete 0}} {
    variable units
    variable correction
    check_sigma $sigma_u
    set x [kolmogorov_inverse $probability]
    if {$discrete} {
        set x [expr {$x - $correction / sqrt($units)}]
    }
    return [expr {$x * $sigma_u * sqrt($units)}]
}

proc inl_yield::check_sigma {sigma_u} {
    if {![linearity::is_number $sigma_u] || $sigma_u <= 0 || $sigma_u > 0.1} {
        error "unit sigma $sigma_u is not a plausible fraction"
    }
}

# COUNTS AND INTERVALS
proc inl_yield::count_within {values limit} {
    set count 0
    foreach value $values {
        if {![linearity::is_number $value] || $value < 0} {
            error "worst INL $value is not a magnitude"
        }
        if {$value <= $limit} {
            incr count
        }
    }
    return $count
}

# Clopper-Pearson interval of a binomial share, count passes of trials.
proc inl_yield::binomial_cdf {count trials probability} {
    if {$probability <= 0} {
        return 1.0
    }
    if {$probability >= 1} {
        return [expr {$count >= $trials ? 1.0 : 0.0}]
    }
    set logs [list 0.0]
    for {set index 1} {$index <= $trials} {incr index} {
        lappend logs [expr {[lindex $logs end] + log($index)}]
    }
    set sum 0.0
    for {set index 0} {$index <= $count} {incr index} {
        set sum [expr {$sum + exp([lindex $logs $trials] - [lindex $logs $index]
            - [lindex $logs [expr {$trials - $index}]] + $index * log($probability)
            + ($trials - $index) * log(1.0 - $probability))}]
    }
    return [expr {min($sum, 1.0)}]
}

proc inl_yield::interval {count trials {level {}}} {
    variable confidence
    if {$level eq ""} {
        set level $confidence
    }
    if {![string is integer -strict $count] || ![string is integer -strict $trials]
            || $trials < 1 || $count < 0 || $count > $trials} {
        error "$count passes of $trials trials is not a binomial count"
    }
    set tail [expr {(1.0 - $level) / 2}]
    set lower 0.0
    if {$count > 0} {
        set low 0.0
        set high 1.0
        for {set step 0} {$step < 60} {incr step} {
            set middle [expr {0.5 * ($low + $high)}]
            if {1.0 - [binomial_cdf [expr {$count - 1}] $trials $middle] < $tail} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set lower [expr {0.5 * ($low + $high)}]
    }
    set upper 1.0
    if {$count < $trials} {
        set low 0.0
        set high 1.0
        for {set step 0} {$step < 60} {incr step} {
            set middle [expr {0.5 * ($low + $high)}]
            if {[binomial_cdf $count $trials $middle] > $tail} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set upper [expr {0.5 * ($low + $high)}]
    }
    return [list $lower $upper]
}

# Linear interpolation between order statistics.
proc inl_yield::quantile {values probability} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "no values for a quantile"
    }
    set position [expr {($count - 1) * $probability}]
    set index [expr {int(floor($position))}]
    if {$index >= $count - 1} {
        return [lindex $sorted end]
    }
    set fraction [expr {$position - $index}]
    return [expr {(1 - $fraction) * [lindex $sorted $index] + $fraction * [lindex $sorted [expr {$index + 1}]]}]
}

# PARAMETER FILE
# Returns the name-value pairs in file order. Every low-range unit must be above zero,
# because the samples' unit steps are divided by them.
proc inl_yield::read_params {path} {
    variable units
    if {![file readable $path]} {
        error "parameter file $path is missing or unreadable"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set params [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![regexp {^\w+$} [lindex $fields 0]]
                || ![linearity::is_number [lindex $fields 1]]} {
            error "$path line $number is not a name and a number: $line"
        }
        lassign $fields name value
        if {[dict exists $params $name]} {
            error "$path line $number gives $name a second time"
        }
        dict set params $name $value
    }
    for {set unit 0} {$unit < $units} {incr unit} {
        if {![dict exists $params unit_low_$unit]} {
            error "$path has no unit_low_$unit"
        }
        if {[dict get $params unit_low_$unit] <= 0} {
            error "$path gives unit_low_$unit = [dict get $params unit_low_$unit], not above zero"
        }
    }
    return $params
}

proc inl_yield::nominal_units {params} {
    variable units
    set result {}
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend result [dict get $params unit_low_$unit]
    }
    return $result
}

proc inl_yield::write_params {path params header} {
    set stream [open $path w]
    puts $stream "# $header"
    dict for {name value} $params {
        puts $stream "$name $value"
    }
    close $stream
}

# UNIT SIGMA OF THE SAMPLES
# Each sample's unit steps over the nominal units, over their own mean, minus 1, pooled
# over every step. The sample's mean is taken out, so each sample keeps N - 1 degrees of
# freedom. Returns sigma_u, the number of steps and the degrees of freedom.
proc inl_yield::unit_sigma {sets nominal} {
    variable units
    if {[llength $nominal] != $units} {
        error "[llength $nominal] nominal units, not $units"
    }
    if {[llength $sets] < 2} {
        error "[llength $sets] samples are too few for a unit sigma"
    }
    set square 0.0
    set steps 0
    foreach currents $sets {
        if {[llength $currents] != $units + 1} {
            error "a sweep of [llength $currents] codes, not [expr {$units + 1}]"
        }
        set ratios {}
        for {set code 0} {$code < $units} {incr code} {
            set step [expr {[lindex $currents [expr {$code + 1}]] - [lindex $currents $code]}]
            lappend ratios [expr {$step / [lindex $nominal $code]}]
        }
        set mean [expr {[tcl::mathop::+ {*}$ratios] / $units}]
        if {$mean <= 0} {
            error "a sweep whose mean unit step is not above zero"
        }
        foreach ratio $ratios {
            set square [expr {$square + ($ratio / $mean - 1.0) ** 2}]
            incr steps
        }
    }
    set freedom [expr {$steps - [llength $sets]}]
    return [list [expr {sqrt($square / $freedom)}] $steps $freedom]
}

# TRANSISTOR SAMPLES
# Returns the sample names in order, their low-range sweeps and the bench temperature.
proc inl_yield::read_samples {folder} {
    set sweeps [lsort -dictionary [glob -nocomplain -directory $folder */sweep_low.txt]]
    if {[llength $sweeps] == 0} {
        error "no sample folder with sweep_low.txt under $folder"
    }
    set names {}
    set sets {}
    set temperature ""
    foreach sweep $sweeps {
        set sample [file dirname $sweep]
        lappend names [file tail $sample]
        lappend sets [linearity::read_sweep $sweep]
        set value [deck_temperature [file join $sample run.sp]]
        if {$temperature ne "" && $value != $temperature} {
            error "$sample runs at $value C, other samples at $temperature C"
        }
        set temperature $value
    }
    return [list $names $sets $temperature]
}

proc inl_yield::deck_temperature {deck} {
    if {![file readable $deck]} {
        error "deck $deck is missing"
    }
    set stream [open $deck r]
    set text [read $stream]
    close $stream
    set found [regexp -all -inline -line {^\.temp\s+(\S+)\s*$} $text]
    if {[llength $found] != 2 || ![linearity::is_number [lindex $found 1]]} {
        error "$deck does not set one .temp"
    }
    return [lindex $found 1]
}

proc inl_yield::worst_of {currents} {
    return [expr {abs([lindex [linearity::worst [linearity::inl $currents]] 0])}]
}

# MODEL DRAWS
# Unit k of the low range is its nominal value times 1 + sigma_u z. The high range stays
# nominal. Every draw is made before any run, so the results do not follow run order.
proc inl_yield::draw_units {nominal sigma_u} {
    set result {}
    foreach unit $nominal {
        set value [expr {$unit * (1.0 + $sigma_u * [profile::gaussian])}]
        if {$value <= 0} {
            error "a draw of [expr {$value / $unit}] of the nominal unit is not above zero"
        }
        lappend result $value
    }
    return $result
}

proc inl_yield::write_draws {folder params sigma_u seed count} {
    variable units
    check_sigma $sigma_u
    file delete -force $folder
    file mkdir $folder
    expr {srand($seed)}
    set nominal [nominal_units $params]
    set paths {}
    for {set draw 0} {$draw < $count} {incr draw} {
        set drawn $params
        set unit 0
        foreach value [draw_units $nominal $sigma_u] {
            dict set drawn unit_low_$unit [format %.10e $value]
            incr unit
        }
        set path [file join $folder [format draw_%04d $draw]]
        file mkdir $path
        write_params [file join $path model.params] $drawn \
            [format "draw %d of seed %d, low-range units at sigma_u %.4f %%" $draw $seed [expr {100 * $sigma_u}]]
        lappend paths $path
    }
    return $paths
}

# Runs the model bench in each folder, jobs at a time, and returns the worst low-range INL
# of each. A run that exits non-zero or leaves no sweep stops the whole set.
proc inl_yield::run_draws {bench folders temperature {parallel {}}} {
    variable pool
    variable jobs
    if {$parallel eq ""} {
        set parallel $jobs
    }
    if {![file readable $bench]} {
        error "model bench $bench is missing"
    }
    set pool [dict create queue $folders running 0 failures {}]
    set command [list vvp -n $bench]
    while {[dict get $pool running] < $parallel && [llength [dict get $pool queue]] > 0} {
        start_run $command $temperature
    }
    while {[dict get $pool running] > 0} {
        vwait ::inl_yield::pool
    }
    if {[llength [dict get $pool failures]] > 0} {
        error "model runs failed:\n[join [lrange [dict get $pool failures] 0 4] \n]"
    }
    set result {}
    foreach folder $folders {
        lappend result [dict get [linearity::figures low [file join $folder sweep_low.txt]] inl_low_lsb]
    }
    return $result
}

proc inl_yield::start_run {command temperature} {
    variable pool
    set queue [dict get $pool queue]
    set folder [lindex $queue 0]
    dict set pool queue [lrange $queue 1 end]
    set channel [open |[list {*}$command +params=[file join $folder model.params] \
        +out=$folder +temp=$temperature 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::inl_yield::finish_run $channel $folder $command $temperature]
    dict incr pool running
}

proc inl_yield::finish_run {channel folder command temperature} {
    variable pool
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set text $output($channel)
    unset output($channel)
    set log [open [file join $folder vvp.log] w]
    puts -nonewline $log $text
    close $log
    if {$status || ![regexp -line {^model_timing_errors = 0$} $text]} {
        set lines [split [string trim $text] \n]
        set reason [lsearch -inline -regexp $lines {FATAL|ERROR|[Ee]rror}]
        if {$reason eq ""} {
            set reason [lindex $lines end]
        }
        dict lappend pool failures "$folder: [string trim $reason]"
        dict set pool queue {}
    }
    if {[llength [dict get $pool queue]] > 0} {
        start_run $command $temperature
    }
    dict incr pool running -1
}

# ONE CORNER
proc inl_yield::measure {corner seed samples params_path bench work count} {
    variable limits
    set params [read_params $params_path]
    set nominal [nominal_units $params]
    lassign [read_samples $samples] -> sets temperature
    lassign [unit_sigma $sets $nominal] sigma_u steps freedom
    set sigma_band [lmap factor [profile::band [expr {$freedom + 1}]] {expr {$factor * $sigma_u}}]
    set transistor [lmap currents $sets {worst_of $currents}]

    set folders [write_draws [file join $work draws_$corner] $params $sigma_u $seed $count]
    set nominal_folder [file join $work nominal_$corner]
    file delete -force $nominal_folder
    file mkdir $nominal_folder
    file copy $params_path [file join $nominal_folder model.params]
    set model [run_draws $bench $folders $temperature]
    set nominal_worst [lindex [run_draws $bench [list $nominal_folder] $temperature] 0]

    set result [dict create corner $corner seed $seed temperature $temperature \
        sigma_u $sigma_u steps $steps freedom $freedom sigma_band $sigma_band \
        sample_count [llength $sets] draws $count model $model transistor $transistor \
        nominal_worst $nominal_worst]
    foreach limit $limits {
        set passed [count_within $model $limit]
        dict set result model_within_$limit $passed
        dict set result interval_$limit [interval $passed $count]
        dict set result bridge_$limit [bridge_shortfall $limit $sigma_u]
        dict set result bridge_discrete_$limit [bridge_shortfall $limit $sigma_u 1]
        dict set result transistor_within_$limit [count_within $transistor $limit]
    }
    return $result
}

# RECORD
# A yield above 0.999 is printed by its shortfall, which the bridge gives far below 1e-4.
proc inl_yield::format_yield {shortfall} {
    if {$shortfall <= 0} {
        return 1
    }
    if {$shortfall < 1e-3} {
        return [format "1 - %.1e" $shortfall]
    }
    return [format %.4f [expr {1.0 - $shortfall}]]
}

proc inl_yield::corner_table {result} {
    variable limits
    set count [dict get $result draws]
    set samples [dict get $result sample_count]
    set sigma_u [dict get $result sigma_u]
    set model [dict get $result model]
    set transistor [dict get $result transistor]
    set lines [list \
        "| figure | model, $count draws | Brownian bridge | bridge, corrected for 64 codes | transistors, $samples samples |" \
        "|---|---|---|---|---|"]
    foreach limit $limits {
        set passed [dict get $result model_within_$limit]
        lassign [dict get $result interval_$limit] lower upper
        lappend lines [format "| within %s LSB | %d of %d (%s to %s) | %s | %s | %d of %d |" \
            $limit $passed $count \
            [format_yield [expr {1.0 - $lower}]] [format_yield [expr {1.0 - $upper}]] \
            [format_yield [dict get $result bridge_$limit]] \
            [format_yield [dict get $result bridge_discrete_$limit]] \
            [dict get $result transistor_within_$limit] $samples]
    }
    lappend lines [format "| median worst INL | %.3f LSB | %.3f LSB | %.3f LSB | %.3f LSB |" \
        [quantile $model 0.5] [bridge_quantile 0.5 $sigma_u] [bridge_quantile 0.5 $sigma_u 1] \
        [quantile $transistor 0.5]]
    lappend lines [format "| 99th percentile of worst INL | %.3f LSB | %.3f LSB | %.3f LSB | |" \
        [quantile $model 0.99] [bridge_quantile 0.99 $sigma_u] [bridge_quantile 0.99 $sigma_u 1]]
    lappend lines [format "| largest worst INL | %.3f LSB | | | %.3f LSB |" \
        [tcl::mathfunc::max {*}$model] [tcl::mathfunc::max {*}$transistor]]
    return [join $lines \n]
}

proc inl_yield::write_record {doc png work results} {
    variable confidence
    set first [lindex $results 0]
    set count [dict get $first draws]
    set corners [lmap result $results {dict get $result corner}]
    set seeds [lmap result $results {format "%d at %s" [dict get $result seed] [dict get $result corner]}]

    set text {}
    lappend text "<!-- Generated by scripts/inl_yield.tcl (make inl-yield); do not edit. -->" \
        "# INL yield of the low range" "" \
        "The worst low-range INL of a part is the largest error of its 64 codes against the endpoint line. We estimate the share of parts within 0.5 LSB (row inl_low) and within 0.25 LSB (its stretch row) at [join $corners { and }] from $count mismatch draws of the real-number model, and set it beside the Brownian-bridge prediction and the 40 transistor samples of CI's seeds." \
        "" \
        "Every figure on this page was made by `make inl-yield`. At each corner it runs" "" \
        "- `signoff sim signoff/kohl_sink.toml linearity --corner CORNER --samples 40`, CI's 40 mismatch samples of the linearity bench (seeds 1 to 40), with the unit array extracted and the other blocks from their schematics," \
        "- `signoff sim signoff/kohl_sink.toml model --corner CORNER`, which writes the model's nominal parameter file of the corner from the transistor benches without mismatch," \
        "- `scripts/inl_yield.tcl`, which takes sigma_u from the transistor samples, draws the model's units and writes this page and doc/inl_yield.png." \
        "" \
        "## Method" "" \
        "- sigma_u is the pooled relative spread of the transistor samples' 63 low-range unit steps (code k + 1 less code k). Each step is divided by unit_low_k of the nominal parameter file, which takes out the systematic part, and then by the mean of its sample, so full-scale and bias errors drop out. Each sample's mean costs one degree of freedom." \
        "- Each model draw sets unit_low_k to its nominal value times 1 + sigma_u z, with z standard normal from Marsaglia's polar method on Tcl's rand() after srand(SEED). The high range is left nominal. Full scale stays at fs_low of the nominal file, so only the shape moves." \
        "- Each draw runs through the model's testbench (build/model/kohl_sink_model_tb.vvp) and scripts/linearity.tcl takes the worst INL of its low-range sweep, as it does for the transistor samples. The nominal file itself gives the systematic worst INL below." \
        "- The yield is the share of draws within the limit, given as a count with its Clopper-Pearson [expr {round(100 * $confidence)}] % interval in parentheses." \
        "- The Brownian bridge predicts P(worst INL <= x) = K(x / (sigma_u sqrt(63))), K the Kolmogorov distribution, for independent units. The 64 codes sample the bridge, and their largest error falls short of the continuous maximum by about 0.5826 sigma_u, so the corrected column uses K(x / (sigma_u sqrt(63)) + 0.5826 / sqrt(63)), the continuity correction of Broadie, Glasserman and Kou (A continuity correction for discrete barrier options, Mathematical Finance, 1997). The bridge leaves out the nominal file's systematic INL." \
        "" \
        "The model draws use seed [join $seeds { and }], and the transistor samples CI's seeds 1 to 40 at every corner." \
        ""
    foreach result $results {
        lappend text "## [dict get $result corner]" "" \
            [format "sigma_u is %.3f %% from %d unit steps of %d samples (%d degrees of freedom, 99 %% interval %.3f to %.3f %%). The nominal file gives a worst INL of %.2g LSB, and the model's testbench runs at %s C." \
                [expr {100 * [dict get $result sigma_u]}] [dict get $result steps] \
                [dict get $result sample_count] [dict get $result freedom] \
                {*}[lmap value [dict get $result sigma_band] {expr {100 * $value}}] \
                [dict get $result nominal_worst] [dict get $result temperature]] \
            "" [corner_table $result] ""
        set expected [expr {[dict get $result bridge_discrete_0.25] * [dict get $result draws]}]
        if {$expected < 1} {
            lappend text [format "The corrected bridge expects %.2g of the %d draws outside 0.25 LSB, so the draws bound the yield from below through their interval but cannot resolve the shortfall itself." \
                $expected [dict get $result draws]] ""
        }
    }
    lappend text "The plot gives the cumulative distribution of the worst INL at [join $corners { and }]: the model draws as steps, the Brownian bridge as a line (dashed with the correction for 64 codes) and the transistor samples as points. Dotted lines mark 0.25 and 0.5 LSB where they fall inside the axis." \
        "" "!\[Cumulative distribution of the worst low-range INL\](inl_yield.png)"

    set stream [open $doc w]
    puts $stream [join $text \n]
    close $stream
    if {$png ne ""} {
        plot $png $work $results
    }
}

# PLOT
proc inl_yield::plot {png work results} {
    set colours {#1f4e79 #b03020 #208040 #806000}
    set series {}
    set index 0
    foreach result $results {
        set corner [dict get $result corner]
        set colour [lindex $colours $index]
        set sigma_u [dict get $result sigma_u]

        set path [file join $work plot_model_$corner.txt]
        set stream [open $path w]
        set sorted [lsort -real [dict get $result model]]
        set count [llength $sorted]
        puts $stream "0 0"
        set rank 0
        foreach value $sorted {
            incr rank
            puts $stream [format "%.6f %.6f" $value [expr {double($rank) / $count}]]
        }
        close $stream
        lappend series "'$path' using 1:2 with steps lc rgb '$colour' lw 2 title '$corner, model draws'"

        set path [file join $work plot_bridge_$corner.txt]
        set stream [open $path w]
        for {set step 1} {$step <= 220} {incr step} {
            set limit [expr {0.0025 * $step}]
            puts $stream [format "%.5f %.6f %.6f" $limit [bridge_yield $limit $sigma_u] [bridge_yield $limit $sigma_u 1]]
        }
        close $stream
        lappend series "'$path' using 1:2 with lines lc rgb '$colour' lw 1 title '$corner, bridge'" \
            "'$path' using 1:3 with lines lc rgb '$colour' lw 1 dt 2 title '$corner, bridge for 64 codes'"

        set path [file join $work plot_transistor_$corner.txt]
        set stream [open $path w]
        set sorted [lsort -real [dict get $result transistor]]
        set count [llength $sorted]
        set rank 0
        foreach value $sorted {
            incr rank
            puts $stream [format "%.6f %.6f" $value [expr {($rank - 0.5) / $count}]]
        }
        close $stream
        lappend series "'$path' using 1:2 with points pt 7 ps 0.6 lc rgb '$colour' title '$corner, transistor samples'"
        incr index
    }
    set largest 0.0
    foreach result $results {
        set largest [tcl::mathfunc::max $largest {*}[dict get $result model] {*}[dict get $result transistor]]
    }
    set right [expr {$largest < 0.28 ? 0.3 : 0.55}]
    set lines [list \
        "set terminal pngcairo noenhanced size 640,420 font 'sans,10'" \
        "set output '$png'" \
        "set xlabel 'worst low-range INL (LSB)'" \
        "set ylabel 'share of parts at or below'" \
        "set xrange \[0:$right\]" \
        "set yrange \[0:1.02\]" \
        "set grid" \
        "set key bottom right font 'sans,9'" \
        "set arrow from 0.25, graph 0 to 0.25, graph 1 nohead dt 3 lc rgb '#606060'" \
        "plot [join $series {, }]"]
    if {$right > 0.5} {
        set lines [linsert $lines end-1 "set arrow from 0.5, graph 0 to 0.5, graph 1 nohead dt 3 lc rgb '#606060'"]
    }
    exec gnuplot << [join $lines \n]
}

proc inl_yield::main {arguments} {
    variable draws
    variable jobs
    while {[string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            --draws {
                set draws $value
            }
            --jobs {
                set jobs $value
            }
            default {
                error "unknown option $option"
            }
        }
    }
    foreach {name value} [list draws $draws jobs $jobs] {
        if {![string is integer -strict $value] || $value < 1} {
            error "--$name $value is not a positive count"
        }
    }
    set arguments [lassign $arguments bench work doc png]
    if {$png eq "" || [llength $arguments] == 0 || [llength $arguments] % 4 != 0} {
        error "usage: inl_yield.tcl \[--draws N\] \[--jobs N\] BENCH WORK DOC PNG CORNER SEED SAMPLES PARAMS ..."
    }
    set results {}
    foreach {corner seed samples params} $arguments {
        if {![string is integer -strict $seed]} {
            error "seed $seed of $corner is not an integer"
        }
        set result [measure $corner $seed $samples $params $bench $work $draws]
        lappend results $result
        puts [format "inl_yield %s: sigma_u %.4f %% from %d steps, model within 0.5 / 0.25 LSB %d / %d of %d, transistors %d / %d of %d" \
            $corner [expr {100 * [dict get $result sigma_u]}] [dict get $result steps] \
            [dict get $result model_within_0.5] [dict get $result model_within_0.25] $draws \
            [dict get $result transistor_within_0.5] [dict get $result transistor_within_0.25] \
            [dict get $result sample_count]]
    }
    write_record $doc $png $work $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {inl_yield::main $argv} message]} {
        puts stderr "inl_yield: $message"
        exit 1
    }
}
