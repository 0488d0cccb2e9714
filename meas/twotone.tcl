# Third-order intermodulation of two equal tones converted to the IF

namespace eval twotone {}

# Available power per tone in dBm from the amplitude of the differential EMF into 100 ohm
proc twotone::available_dbm {emfAmplitude {resistance 100.0}} {
    if {!([string is double -strict $emfAmplitude] && $emfAmplitude > 0)} {
        error "EMF amplitude must be a positive number: $emfAmplitude"
    }
    return [expr {10.0 * log10($emfAmplitude * $emfAmplitude / (8.0 * $resistance) / 1e-3)}]
}

# Input intercept from one tone and the third-order product next to it, both as output amplitudes
proc twotone::intercept_dbm {inputDbm tone product} {
    foreach value [list $tone $product] {
        if {!([string is double -strict $value] && $value > 0)} {
            error "tone and product amplitudes must be positive numbers: $tone $product"
        }
    }
    return [expr {$inputDbm + 10.0 * log10($tone / $product)}]
}

# IF tones at lowIf and highIf and their products at 2 lowIf - highIf and 2 highIf - lowIf.
# Each product is read against the tone beside it, and the worst intercept is the lower one.
# window is rectangular, or hann where the record may still drift and the tones sit three or
# more bins apart.
proc twotone::figures {times output lowIf highIf inputDbm start stop {window rectangular}} {
    switch -- $window {
        rectangular {set measure signal::tone}
        hann {set measure signal::tone_hann}
        default {error "unknown window $window"}
    }
    if {!($lowIf > 0 && $highIf > $lowIf && 2 * $lowIf > $highIf)} {
        error "tones at $lowIf and $highIf Hz leave no product above zero"
    }
    set lowProductIf [expr {2.0 * $lowIf - $highIf}]
    set highProductIf [expr {2.0 * $highIf - $lowIf}]
    set low [lindex [$measure $times $output $lowIf $start $stop] 0]
    set high [lindex [$measure $times $output $highIf $start $stop] 0]
    set lowProduct [lindex [$measure $times $output $lowProductIf $start $stop] 0]
    set highProduct [lindex [$measure $times $output $highProductIf $start $stop] 0]
    set lowIntercept [intercept_dbm $inputDbm $low $lowProduct]
    set highIntercept [intercept_dbm $inputDbm $high $highProduct]
    return [dict create tone_low $low tone_high $high product_low $lowProduct product_high $highProduct \
        iip3_low_dbm $lowIntercept iip3_high_dbm $highIntercept \
        iip3_dbm [expr {min($lowIntercept, $highIntercept)}]]
}

# Slope of the third-order products against the input in dB/dB, from the figures of two runs at
# different input levels; the products of both sides are averaged in dB
proc twotone::slope {firstInputDbm firstFigures secondInputDbm secondFigures} {
    if {!(abs($firstInputDbm - $secondInputDbm) >= 1.0)} {
        error "input levels $firstInputDbm and $secondInputDbm dBm are less than 1 dB apart"
    }
    foreach figures [list $firstFigures $secondFigures] {
        set low [dict get $figures product_low]
        set high [dict get $figures product_high]
        if {!($low > 0 && $high > 0)} {
            error "products must be positive: $low $high"
        }
        lappend levels [expr {10.0 * log10($low * $high)}]
    }
    return [expr {([lindex $levels 0] - [lindex $levels 1]) / ($firstInputDbm - $secondInputDbm)}]
}
