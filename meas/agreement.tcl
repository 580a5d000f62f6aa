# Model against transistors

namespace eval agreement {}

# Largest |S21| difference in dB over a band, the model read at each reference frequency
#
# The model's sweep is interpolated in log frequency. Both sweeps must cover the band, and each
# value must be a number.
proc agreement::band {reference_f reference_db model_f model_db low high} {
    foreach {what fs values} [list reference $reference_f $reference_db model $model_f $model_db] {
        if {[llength $fs] != [llength $values] || [llength $fs] < 2} {
            error "the $what sweep holds [llength $fs] frequencies and [llength $values] values"
        }
        foreach f $fs value $values {
            if {![numeric::finite $f] || ![numeric::finite $value] || $f <= 0.0} {
                error "the $what sweep holds '$value' dB at '$f' Hz"
            }
        }
        if {[lindex $fs 0] > $low * (1 + 1e-9) || [lindex $fs end] < $high * (1 - 1e-9)} {
            error [format "the %s sweep covers %g to %g GHz, short of %g to %g GHz" $what \
                [expr {[lindex $fs 0] / 1e9}] [expr {[lindex $fs end] / 1e9}] [expr {$low / 1e9}] [expr {$high / 1e9}]]
        }
    }
    set logs [lmap f $model_f {expr {log($f)}}]
    set worst ""
    set count 0
    foreach f $reference_f value $reference_db {
        if {$f < $low * (1 - 1e-9) || $f > $high * (1 + 1e-9)} {
            continue
        }
        incr count
        set model [numeric::interpolate $logs $model_db [expr {log($f)}] "model S21"]
        set difference [expr {$model - $value}]
        if {$worst eq "" || abs($difference) > abs([lindex $worst 0])} {
            set worst [list $difference $f]
        }
    }
    if {$count < 10} {
        error "the reference sweep holds $count points in the band, where 10 or more are needed"
    }
    return $worst
}
