# Model bench: block runs at the run's corner, the model's parameters from them, the
# model in Icarus, and its figures against the transistors' own pulses.

lappend auto_path [file normalize [file join [file dirname [info script]] .. meas]]
package require meas

set root [pwd]
set model_dir [file join $root model]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "model bench: $name is not set; the bench runs under signoff"
        exit 1
    }
}
set run_dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set ::env(ROOT) $root
set ::env(TMPDIR) /tmp
cd $run_dir

# GRIDS
set swing_low -0.25
set swing_step 0.01
set swing_count 61
set current_low -300e-9
set current_step 10e-9
set current_count 66

# NGSPICE RUNS
set spiceinit [open .spiceinit w]
puts $spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $spiceinit

proc simulate {deck {values {}} {template {}}} {
    global model_dir
    if {$template eq {}} {
        set template [file join $model_dir decks $deck.sp]
    }
    set file [open $template]
    set text [read $file]
    close $file
    set title [lindex [split $text \n] 0]
    set body [join [lrange [split $text \n] 1 end] \n]
    set text "$title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n[string map $values $body]"
    if {[regexp {@[a-z_0-9]+@} $text token]} {
        error "model bench: $deck.sp has no value for $token"
    }
    set file [open $deck.sp w]
    puts $file $text
    close $file
    if {[catch {exec ngspice -b $deck.sp > $deck.log 2>@1} message]} {
        error "model bench: ngspice failed on $deck.sp ($message), see $deck.log"
    }
    set file [open $deck.log]
    set log [read $file]
    close $file
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|no such vector|singular matrix} $line]} {
            error "model bench: $deck.sp: $line"
        }
    }
    return $log
}

proc read_pairs {file} {
    set result [dict create]
    foreach line [split [meas::read_text $file] \n] {
        if {[llength $line] == 2} {
            dict set result [lindex $line 0] [meas::number [lindex $line 1] "[lindex $line 0] in $file"]
        }
    }
    return $result
}

proc column {file name} {
    set wave [meas::read_wave $file]
    return [meas::column $wave $name]
}

# Values of a sweep on the model's grid, checked point by point
proc on_grid {sweep values start step count what} {
    if {[llength $sweep] != $count} {
        error "model bench: $what has [llength $sweep] points, not $count"
    }
    foreach x $sweep k [lsearch -all $sweep *] {
        if {abs($x - ($start + $k * $step)) > 1e-3 * $step} {
            error "model bench: $what is off the grid at point $k"
        }
    }
    return $values
}

proc interpolate {x start step values} {
    set position [expr {($x - $start) / $step}]
    set k [expr {min(max(int(floor($position)), 0), [llength $values] - 2)}]
    set low [lindex $values $k]
    return [expr {$low + ($position - $k) * ([lindex $values $k+1] - $low)}]
}

proc linear_fit {xs ys} {
    set n [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / $n}]
    set my [expr {[tcl::mathop::+ {*}$ys] / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    return [expr {$sxy / $sxx}]
}

# Least squares of y = c0 + c1 x + c2 x^2
proc quadratic_fit {xs ys} {
    set s [lrepeat 5 0.0]
    set t [lrepeat 3 0.0]
    foreach x $xs y $ys {
        for {set k 0} {$k < 5} {incr k} {
            lset s $k [expr {[lindex $s $k] + $x ** $k}]
        }
        for {set k 0} {$k < 3} {incr k} {
            lset t $k [expr {[lindex $t $k] + $y * $x ** $k}]
        }
    }
    set a [list [lrange $s 0 2] [lrange $s 1 3] [lrange $s 2 4]]
    # Gaussian elimination
    for {set i 0} {$i < 3} {incr i} {
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set factor [expr {[lindex $a $j $i] / [lindex $a $i $i]}]
            for {set k $i} {$k < 3} {incr k} {
                lset a $j $k [expr {[lindex $a $j $k] - $factor * [lindex $a $i $k]}]
            }
            lset t $j [expr {[lindex $t $j] - $factor * [lindex $t $i]}]
        }
    }
    set c [lrepeat 3 0.0]
    for {set i 2} {$i >= 0} {incr i -1} {
        set sum [lindex $t $i]
        for {set k [expr {$i + 1}]} {$k < 3} {incr k} {
            set sum [expr {$sum - [lindex $a $i $k] * [lindex $c $k]}]
        }
        lset c $i [expr {$sum / [lindex $a $i $i]}]
    }
    return $c
}

# A lag tau on a current change, fitted to the charge that a step passes within 1 us,
# less a charge at the edge (the coupling): Q(t) = change (t - tau (1 - exp(-t / tau))) + charge
proc lag_fit {time current start change} {
    set indices [meas::window $time [expr {$start - 0.5e-6}] $start "the current before the step"]
    set base [meas::window_mean $time $current $indices]
    set charge 0.0
    set previous_t {}
    set samples {}
    foreach t $time i $current {
        if {$t < $start} continue
        if {$t > $start + 1e-6} break
        if {$previous_t ne {}} {
            set charge [expr {$charge + 0.5 * ($i + $previous_i - 2 * $base) * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_i $i
        if {$t >= $start + 20e-9} {
            lappend samples [expr {$t - $start}] $charge
        }
    }
    if {[llength $samples] < 100} {
        error "model bench: too few points after the step of pa"
    }
    set best {}
    for {set k 5} {$k <= 500} {incr k} {
        set tau [expr {$k * 1e-9}]
        set offset 0.0
        foreach {t q} $samples {
            set offset [expr {$offset + $q - $change * ($t - $tau * (1.0 - exp(-$t / $tau)))}]
        }
        set offset [expr {$offset / ([llength $samples] / 2)}]
        set residual 0.0
        foreach {t q} $samples {
            set residual [expr {$residual + ($q - $offset - $change * ($t - $tau * (1.0 - exp(-$t / $tau)))) ** 2}]
        }
        if {$best eq {} || $residual < [lindex $best 0]} {
            set best [list $residual $tau $offset]
        }
    }
    lassign $best residual tau offset
    if {$tau <= 5e-9 || $tau >= 500e-9} {
        error "model bench: the lag after the step of pa lies at an end of the fitted range"
    }
    return [list $tau $offset]
}

proc bench {} {
    global vdd swing_low swing_step swing_count current_low current_step current_count root model_dir
    set parameters [dict create]

    # OPERATING POINT
    simulate operating_point
    set op [read_pairs operating_point.txt]
    foreach name {in0 pa0 x0 out0} {
        set $name [dict get $op $name]
    }
    dict set parameters preamp_pa_rest $pa0

    # FEEDBACK UNIT AND ARRAY
    set pa_low [expr {$pa0 + $swing_low}]
    set pa_high [expr {$pa0 + $swing_low + ($swing_count - 1) * $swing_step}]
    set pa_step 0.02
    simulate core_dc [list @in0@ $in0 @pa0@ $pa0 @x0@ $x0 @vdd@ $vdd \
        @pa_low@ $pa_low @pa_high@ [expr {$pa_high + 0.1 * $swing_step}] @pa_step@ $swing_step \
        @pa_stepped@ [expr {$pa0 + $pa_step}]]
    set sweep [column core_dc_fixed.txt v-sweep]
    set feedback [on_grid $sweep [column core_dc_fixed.txt i(vin)] $pa_low $swing_step $swing_count "the feedback sweep"]
    set rest [interpolate $pa0 $pa_low $swing_step $feedback]
    set table {}
    set last -1e9
    foreach value $feedback {
        if {$value - $rest < $last} {
            error "model bench: Mf's current falls as pa rises"
        }
        set last [expr {$value - $rest}]
        lappend table $last
    }
    dict set parameters table:preamp_feedback $table
    set fixed [on_grid $sweep [column core_dc_fixed.txt i(vx)] $pa_low $swing_step $swing_count "the array sweep"]
    dict set parameters table:pole_zero_fixed $fixed
    set sum $fixed
    foreach bit {0 1 2 3 4} {
        set values [on_grid [column core_dc_bit$bit.txt v-sweep] [column core_dc_bit$bit.txt i(vx)] \
            $pa_low $swing_step $swing_count "the sweep of bit $bit"]
        set table {}
        set index 0
        foreach value $values base $fixed {
            lappend table [expr {$value - $base}]
            lset sum $index [expr {[lindex $sum $index] + $value - $base}]
            incr index
        }
        dict set parameters table:pole_zero_bit$bit $table
    }
    set all [column core_dc_all.txt i(vx)]
    set worst 0.0
    foreach a $all s $sum base $fixed {
        set worst [expr {max($worst, abs($a - $s))}]
    }
    set span [expr {abs([lindex $all end] - [lindex $all 0])}]
    set superposition_pct [expr {100.0 * $worst / $span}]
    set ac [read_pairs core_ac.txt]
    set omega [expr {2 * acos(-1) * 1e6}]
    set cd [expr {abs([dict get $ac cd]) / $omega}]
    set cf [expr {abs([dict get $ac cf]) / $omega}]
    dict set parameters pole_zero_cd $cd
    # y also carries R1's, the wiring's and Cd's bottom plate's capacitance to ground
    set cy [expr {abs([dict get $ac cy]) / $omega}]
    if {!($cy > $cd)} {
        error "model bench: y carries [format %.4g $cy] F, no more than Cd's [format %.4g $cd] F"
    }
    dict set parameters shaper_y_capacitance $cy

    # Lag of the units and of Mf, from their charge after pa's step
    set zero [expr {int(round(-$swing_low / $swing_step))}]
    set array_table {}
    foreach a $fixed b [dict get $parameters table:pole_zero_bit4] {
        lappend array_table [expr {$a + $b}]
    }
    set step_time [column core_step.txt time]
    set array_change [expr {[interpolate $pa_step $swing_low $swing_step $array_table] - [lindex $array_table $zero]}]
    lassign [lag_fit $step_time [column core_step.txt i(vx)] 1e-6 $array_change] tau charge
    dict set parameters pole_zero_tau $tau
    dict set parameters pole_zero_coupling [expr {$charge / $pa_step}]
    set feedback_change [expr {[interpolate $pa_step $swing_low $swing_step $feedback] - [lindex $feedback $zero]}]
    lassign [lag_fit $step_time [column core_step.txt i(vin)] 1e-6 $feedback_change] tau charge
    dict set parameters preamp_feedback_tau $tau

    # PREAMPLIFIER
    set charges {1 5 10 15 20 25}
    set spacing 25e-6
    set times {}
    for {set k 0} {$k < [llength $charges]} {incr k} {
        lappend times [expr {5e-6 + $k * $spacing}]
    }
    set pulses {}
    foreach t $times q $charges {
        set level [expr {1e-9 + $q * 1e-15 / 11e-9}]
        append pulses [format " %.9g 1e-9 %.9g %.9g %.9g %.9g %.9g 1e-9" \
            $t [expr {$t + 1e-9}] $level [expr {$t + 11e-9}] $level [expr {$t + 12e-9}]]
    }
    set inject_rise [expr {[lindex $times end] + $spacing}]
    set inject_fall [expr {$inject_rise + $spacing}]
    simulate preamp [list @x0@ $x0 @pulses@ $pulses @stop@ [expr {$inject_fall + $spacing}] \
        @inject_rise@ $inject_rise @inject_rise_end@ [expr {$inject_rise + 3e-9}] \
        @inject_fall@ $inject_fall @inject_fall_end@ [expr {$inject_fall + 3e-9}]]
    set time [column preamp.txt time]
    set pa [column preamp.txt v(pa)]
    set feedback_table [dict get $parameters table:preamp_feedback]

    # Step and the charge that Mf returned by the reading time, through Mf's lag as the
    # model has it
    proc step_at {time pa start reading pa0 feedback_table feedback_tau} {
        global swing_low swing_step
        set indices [meas::window $time [expr {$start - 1e-6}] $start baseline]
        set base [meas::window_mean $time $pa $indices]
        set returned 0.0
        set lagged 0.0
        set previous_t {}
        foreach t $time v $pa {
            if {$t < $start} continue
            if {$t > $start + $reading} break
            set i [interpolate [expr {$v - $pa0}] $swing_low $swing_step $feedback_table]
            if {$previous_t ne {}} {
                set dt [expr {$t - $previous_t}]
                set lagged [expr {$lagged + (1.0 - exp(-$dt / $feedback_tau)) * ($i - $lagged)}]
                set returned [expr {$returned + $lagged * $dt}]
            }
            set previous_t $t
        }
        set step [expr {[meas::value_at $time $pa [expr {$start + $reading}]] - $base}]
        return [list $base $step $returned]
    }
    set feedback_tau [dict get $parameters preamp_feedback_tau]

    # Gain, once the slow part of the settling is over
    set reading 1e-6
    set nets {}
    set gains {}
    foreach t $times q $charges {
        lassign [step_at $time $pa $t $reading $pa0 $feedback_table $feedback_tau] base step returned
        set net [expr {$q * 1e-15 - $returned}]
        lappend nets $net
        lappend gains [expr {$step / $net}]
    }
    lassign [quadratic_fit $nets $gains] g0 g1 g2
    dict set parameters preamp_gain0 $g0
    dict set parameters preamp_gain1 $g1
    dict set parameters preamp_gain2 $g2

    # Slow part of the settling, from the 5 fC pulse: after the fast rise, pa falls short
    # of its final gain times the net charge by k exp(-t / tau_slow).
    set start [lindex $times 1]
    set final [lindex $gains 1]
    set shortfalls {}
    foreach early {100e-9 300e-9} {
        lassign [step_at $time $pa $start $early $pa0 $feedback_table $feedback_tau] base step returned
        lappend shortfalls [expr {1.0 - $step / ($final * (5e-15 - $returned))}]
    }
    lassign $shortfalls early_shortfall late_shortfall
    if {!($early_shortfall > $late_shortfall && $late_shortfall > 0.0)} {
        error "model bench: pa's settling after the 5 fC pulse is not one slow lag\
            (shortfall [format %.4f $early_shortfall] at 100 ns, [format %.4f $late_shortfall] at 300 ns)"
    }
    set slow_tau [expr {200e-9 / log($early_shortfall / $late_shortfall)}]
    set slow_fraction [expr {$early_shortfall * exp(100e-9 / $slow_tau)}]
    dict set parameters preamp_slow_tau $slow_tau
    dict set parameters preamp_slow_fraction $slow_fraction

    # Fast rise: the fast part reaches half of its share ln 2 lags after the charge's middle
    lassign [step_at $time $pa $start $reading $pa0 $feedback_table $feedback_tau] base step returned
    set level [expr {$base + 0.5 * (1.0 - $slow_fraction) * $step}]
    set half [lindex [meas::crossings $time $pa $level rise] 0]
    set tau [expr {($half - $start - 6e-9) / log(2)}]
    if {!($tau > 0.0)} {
        error "model bench: no rise time from the 5 fC pulse"
    }
    dict set parameters preamp_tau_rise $tau
    foreach edge {rise fall} start [list $inject_rise $inject_fall] {
        lassign [step_at $time $pa $start $reading $pa0 $feedback_table $feedback_tau] base step returned
        # Invert the charge's transfer by Newton's method
        set q [expr {$step / $g0}]
        for {set k 0} {$k < 20} {incr k} {
            set f [expr {$q * ($g0 + $q * ($g1 + $q * $g2)) - $step}]
            set slope [expr {$g0 + 2 * $g1 * $q + 3 * $g2 * $q * $q}]
            set q [expr {$q - $f / $slope}]
        }
        dict set parameters preamp_test_charge_$edge [expr {$q + $returned}]
    }

    # SHAPER
    set i_high [expr {$current_low + ($current_count - 1) * $current_step}]
    simulate shaper [list @in0@ $in0 @pa0@ $pa0 @x0@ $x0 @vdd@ $vdd \
        @i_low@ $current_low @i_high@ [expr {$i_high + 0.1 * $current_step}] @i_step@ $current_step \
        @y_low@ [expr {$pa0 - 0.2}] @y_high@ [expr {$pa0 + 0.2001}] @y_step@ 0.01]
    set ac [read_pairs shaper_ac.txt]
    set omega [expr {2 * acos(-1) * 250e3}]
    for {set setting 0} {$setting < 4} {incr setting} {
        set sweep [column shaper_dc_$setting i-sweep]
        set out [on_grid $sweep [column shaper_dc_$setting v(out)] $current_low $current_step $current_count \
            "the shaper sweep at tsel $setting"]
        dict set parameters table:shaper_transfer_tsel$setting $out
        set near_x {}
        set near_y {}
        foreach x $sweep y $out {
            if {abs($x) <= 20e-9} {
                lappend near_x $x
                lappend near_y $y
            }
        }
        dict set parameters shaper_rsh_tsel$setting [expr {-[linear_fit $near_x $near_y]}]
        set r1 [expr {-1.0 / [linear_fit [column shaper_r1_$setting v-sweep] [column shaper_r1_$setting i(vy)]]}]
        dict set parameters shaper_r1_tsel$setting $r1
        dict set parameters shaper_csh_gsel$setting [expr {abs([dict get $ac csh_$setting]) / $omega}]
    }

    # COMPARATOR
    # The bench's own deck with a shorter ramp; it draws its own mismatch sample.
    set file [open [file join $root benches comparator.sp]]
    set text [read $file]
    close $file
    set shorter [string map {".param span = 20m" ".param span = 8m" ".param decisions = 100" ".param decisions = 40"} $text]
    if {[regexp -all {\.param (span = 8m|decisions = 40)} $shorter] != 2} {
        error "model bench: benches/comparator.sp no longer has the span and decisions that the model's ramp shortens"
    }
    set text $shorter
    set file [open comparator_template.sp w]
    puts $file $text
    close $file
    set log [simulate comparator {} comparator_template.sp]
    if {![regexp {transitions\s*=\s*(\S+)} $log -> transitions] || $transitions != 1
            || ![regexp {offset_mv\s*=\s*(\S+)} $log -> offset]} {
        error "model bench: the comparator's trip point was not found once in its ramp"
    }
    dict set parameters comparator_offset [expr {$offset * 1e-3}]

    # PARAMETER FILE
    set file [open channel_model.par w]
    dict for {name value} $parameters {
        if {[string match table:* $name]} {
            set name [string range $name 6 end]
            set start [expr {[string match shaper_* $name] ? $current_low : $swing_low}]
            set step [expr {[string match shaper_* $name] ? $current_step : $swing_step}]
            puts $file [format "table %s %.9g %.9g %d" $name $start $step [llength $value]]
            foreach v $value {
                puts $file [format %.12g $v]
            }
        } else {
            puts $file [format "%s %.12g" $name $value]
        }
    }
    close $file
    return [list $parameters $out0 $superposition_pct $cf]
}

proc amplitude {file name t_inject} {
    set wave [meas::read_wave $file]
    set result [meas::peak [meas::column $wave time] [meas::column $wave $name] $t_inject]
    return [dict get $result amplitude]
}

proc figures {} {
    global root model_dir
    lassign [bench] parameters out0 superposition_pct cf

    # PRODUCTION SETTINGS ON THE TRANSISTORS
    set log [simulate reference_trim]
    if {![regexp {test_trim_tsel = (\d)} $log -> tsel] || ![regexp {test_trim_gsel = (\d)} $log -> gsel]} {
        error "model bench: the production trim printed no tsel or gsel"
    }

    # MODEL IN ICARUS
    set sources {}
    foreach name {parameters preamp pole_zero shaper comparator channel model_bench} {
        lappend sources [file join $model_dir $name.sv]
    }
    lappend sources [file join $root rtl trim_search.sv]
    if {[catch {exec iverilog -g2012 -s model_bench -Pmodel_bench.TSEL=$tsel -Pmodel_bench.GSEL=$gsel \
            -o model_bench.vvp {*}$sources 2>@1} message]} {
        error "model bench: the model did not compile: $message"
    }
    if {[catch {exec vvp -n model_bench.vvp +parameters=channel_model.par > model.log 2>@1} message]} {
        error "model bench: the model's run failed ($message), see model.log"
    }
    set log [meas::read_text model.log]
    if {![regexp -line {^code = (\d+)$} $log -> code]} {
        error "model bench: the model's trim search printed no code"
    }
    set injections {}
    foreach {- file t} [regexp -all -inline -line {^record (\S+): charge \S+ fC, injected at (\S+) s$} $log] {
        dict set injections $file $t
    }
    foreach name {train_baseline_v train_quiet_mean_v} {
        if {![regexp -line "^$name = (\\S+)$" $log -> value]} {
            error "model bench: the model printed no $name"
        }
        set $name $value
    }

    # MODEL FIGURES
    set charges {1 2 4 8 12 16 20}
    set amplitudes {}
    for {set k 1} {$k <= 7} {incr k} {
        lappend amplitudes [amplitude model_lin_$k.txt v(out) [dict get $injections model_lin_$k.txt]]
    }
    set fit [meas::inl $charges $amplitudes]
    set model_10 [amplitude model_peak_10.txt v(out) [dict get $injections model_peak_10.txt]]
    set model_20 [lindex $amplitudes end]

    # TRANSISTORS AT THE MODEL'S CODE
    simulate reference_pulse [list @tsel@ $tsel @gsel@ $gsel @code@ $code]
    set transistor_10 [amplitude reference_10.txt v(out) 2e-6]
    set transistor_20 [amplitude reference_20.txt v(out) 2e-6]

    return [list \
        inl_pct [dict get $fit inl_pct] \
        peak_error_pct [expr {100.0 * ($model_10 - $transistor_10) / $transistor_10}] \
        peak_error_20fc_pct [expr {100.0 * ($model_20 - $transistor_20) / $transistor_20}] \
        baseline_shift_pct [expr {100.0 * abs($train_quiet_mean_v - $train_baseline_v) / abs($model_10)}] \
        baseline_shift_mv [expr {1000.0 * ($train_quiet_mean_v - $train_baseline_v)}] \
        code $code tsel $tsel gsel $gsel \
        gain_mv_fc [expr {1000.0 * abs($model_10) / 10}] \
        transistor_gain_mv_fc [expr {1000.0 * abs($transistor_10) / 10}] \
        superposition_pct $superposition_pct \
        cf_ff [expr {$cf * 1e15}] \
        cd_ff [expr {[dict get $parameters pole_zero_cd] * 1e15}] \
        tau_rise_ns [expr {[dict get $parameters preamp_tau_rise] * 1e9}] \
        slow_lag_ns [expr {[dict get $parameters preamp_slow_tau] * 1e9}] \
        slow_fraction [dict get $parameters preamp_slow_fraction] \
        cy_ff [expr {[dict get $parameters shaper_y_capacitance] * 1e15}] \
        unit_lag_us [expr {[dict get $parameters pole_zero_tau] * 1e6}] \
        feedback_lag_us [expr {[dict get $parameters preamp_feedback_tau] * 1e6}] \
        coupling_ff [expr {[dict get $parameters pole_zero_coupling] * 1e15}] \
        offset_mv [expr {[dict get $parameters comparator_offset] * 1e3}]]
}

if {[catch {figures} result]} {
    puts stderr $result
    exit 1
}
puts "Figures from the real-number model, with parameters from this corner's block runs; the transistors' peaks are for comparison."
foreach {name value} $result {
    puts [format "%s = %.6g" $name $value]
}
exit 0
