# ---------------------------------------------------------------------------
# proof.tcl  model against reference figures of merit
# ---------------------------------------------------------------------------

namespace eval strandpi::proof {
    namespace export allowance excess worst path_pct worst_pct
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

proc strandpi::proof::Number {who what value} {
    if {![string is double -strict $value]
            || [catch {expr {double($value)}} number]
            || !(abs($number) < Inf)} {
        error "$who: $what \"$value\" is not a finite number"
    }
    return $number
}

# 5 % of the reference, never below 2 ps
proc strandpi::proof::allowance {reference} {
    set reference [Number strandpi::proof::allowance reference $reference]
    return [expr {max(0.05 * abs($reference), 2.0)}]
}

proc strandpi::proof::excess {model reference} {
    set model [Number strandpi::proof::excess model $model]
    set reference [Number strandpi::proof::excess reference $reference]
    return [expr {abs($model - $reference) / [allowance $reference]}]
}

proc strandpi::proof::path_pct {model reference} {
    set who strandpi::proof::path_pct
    set model [Number $who model $model]
    set reference [Number $who reference $reference]
    if {$reference == 0} {
        error "$who: reference is zero, percent error undefined"
    }
    return [expr {100.0 * abs($model - $reference) / abs($reference)}]
}

# ---------------------------------------------------------------------------
# Worst item
# ---------------------------------------------------------------------------

# Shared scan. The first item wins a tie, so the pick is stable.
proc strandpi::proof::Worst {who figure items} {
    if {[catch {llength $items} count] || $count == 0} {
        error "$who: no items"
    }
    set best {}
    set index 0
    foreach item $items {
        if {[catch {dict size $item}]} {
            error "$who: item $index is not a dict"
        }
        foreach key {name model reference} {
            if {![dict exists $item $key]} {
                error "$who: item $index has no $key"
            }
        }
        set name [dict get $item name]
        set model [Number $who "model of $name" [dict get $item model]]
        set reference [Number $who "reference of $name" [dict get $item reference]]
        set value [$figure $model $reference]
        if {$best eq {} || $value > [dict get $best figure]} {
            set error [expr {$model - $reference}]
            set percent [expr {$reference == 0 ? {} : 100.0 * $error / abs($reference)}]
            set best [dict create figure $value name $name model $model \
                          reference $reference error_ps $error error_pct $percent]
        }
        incr index
    }
    return $best
}

proc strandpi::proof::worst {items} {
    return [Worst strandpi::proof::worst excess $items]
}

proc strandpi::proof::worst_pct {items} {
    return [Worst strandpi::proof::worst_pct path_pct $items]
}
