# ==============================================================================
# rst.tcl  Simple tables for the generated documents
# ==============================================================================

namespace eval rst {}

proc rst::table {headings rows} {
    set widths {}
    foreach heading $headings {
        lappend widths [string length $heading]
    }
    foreach row $rows {
        set i 0
        foreach field $row {
            if {[string length $field] > [lindex $widths $i]} {
                lset widths $i [string length $field]
            }
            incr i
        }
    }

    set rule [join [lmap width $widths { string repeat = $width }] "  "]
    set lines [list $rule [rst::line $headings $widths] $rule]
    foreach row $rows {
        lappend lines [rst::line $row $widths]
    }
    lappend lines $rule
    join $lines \n
}

proc rst::line {fields widths} {
    set padded {}
    foreach field $fields width $widths {
        lappend padded [format "%-*s" $width $field]
    }
    string trimright [join $padded "  "]
}

# Paragraph filled to the width, words kept whole
proc rst::wrap {text {width 79}} {
    set text [regsub -all {\s+} [string trim $text] " "]
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    join $lines \n
}
