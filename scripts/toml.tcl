# ==============================================================================
# toml.tcl  Reader for the TOML of sign-off configurations
# ==============================================================================
# Tables become dicts, arrays of tables lists of dicts, arrays Tcl lists.
# Dotted keys, dates and multi-line strings are refused rather than guessed at.

namespace eval toml {}

proc toml::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {[catch {toml::parse $text} message]} {
        error "$path: $message"
    }
    return $message
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
proc toml::parse {text} {
    set document {}
    set path {}
    set array 0
    set line_number 0
    set pending ""
    set depth 0

    foreach line [split $text \n] {
        incr line_number
        if {[catch {toml::scan $line} scanned]} {
            error "line $line_number: $scanned"
        }
        lassign $scanned code change
        append pending $code \n
        incr depth $change
        if {$depth > 0} continue
        set depth 0
        set statement [string trim $pending]
        set pending ""
        if {$statement eq ""} continue

        if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]$} $statement - name]} {
            set entries {}
            if {[dict exists $document $name]} {
                set entries [dict get $document $name]
            }
            lappend entries {}
            dict set document $name $entries
            set path $name
            set array 1
        } elseif {[regexp {^\[\s*([A-Za-z0-9_-]+)\s*\]$} $statement - name]} {
            if {![dict exists $document $name]} {
                dict set document $name {}
            }
            set path $name
            set array 0
        } elseif {[regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $statement - key rest]} {
            set index 0
            set value [toml::value $rest index]
            if {[string trim [string range $rest $index end]] ne ""} {
                error "line $line_number: text after the value of $key"
            }
            if {$path eq ""} {
                dict set document $key $value
            } elseif {$array} {
                set entries [dict get $document $path]
                set entry [lindex $entries end]
                dict set entry $key $value
                lset entries end $entry
                dict set document $path $entries
            } else {
                dict set document $path $key $value
            }
        } else {
            error "line $line_number: not a table, array or key: $statement"
        }
    }
    if {[string trim $pending] ne ""} {
        error "unclosed array or string at the end"
    }
    return $document
}

# ------------------------------------------------------------------------------
# One line: its text before any comment, and its change in bracket depth
# ------------------------------------------------------------------------------
proc toml::scan {line} {
    set quote ""
    set depth 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set character [string index $line $i]
        if {$quote ne ""} {
            if {$character eq "\\" && $quote eq "\""} {
                incr i
            } elseif {$character eq $quote} {
                set quote ""
            }
        } elseif {$character eq "\"" || $character eq "'"} {
            set quote $character
        } elseif {$character eq "#"} {
            return [list [string range $line 0 [expr {$i - 1}]] $depth]
        } elseif {$character in {[ \{}} {
            incr depth
        } elseif {$character in {] \}}} {
            incr depth -1
        }
    }
    if {$quote ne ""} {
        error "unclosed string"
    }
    list $line $depth
}

# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------
proc toml::skip_space {text indexName} {
    upvar 1 $indexName index
    while {[string is space -strict [string index $text $index]]} {
        incr index
    }
}

proc toml::closed {text indexName close} {
    upvar 1 $indexName index
    toml::skip_space $text index
    if {[string index $text $index] eq $close} {
        incr index
        return 1
    }
    if {$index >= [string length $text]} {
        error "no closing $close"
    }
    return 0
}

proc toml::separator {text indexName close} {
    upvar 1 $indexName index
    toml::skip_space $text index
    set character [string index $text $index]
    if {$character eq ","} {
        incr index
    } elseif {$character ne $close} {
        error "item not followed by a comma or $close"
    }
}

proc toml::value {text indexName} {
    upvar 1 $indexName index
    toml::skip_space $text index
    set character [string index $text $index]

    if {$character eq "\""} {
        set result ""
        incr index
        while {1} {
            set character [string index $text $index]
            if {$character eq "" || $character eq "\n"} {
                error "unclosed string"
            }
            incr index
            if {$character eq "\""} break
            if {$character eq "\\"} {
                set escaped [string index $text $index]
                incr index
                switch -- $escaped {
                    n       { append result \n }
                    t       { append result \t }
                    \"      { append result \" }
                    \\      { append result \\ }
                    default { error "unknown escape \\$escaped" }
                }
            } else {
                append result $character
            }
        }
        return $result
    }

    if {$character eq "'"} {
        set close [string first ' $text [expr {$index + 1}]]
        if {$close < 0} {
            error "unclosed string"
        }
        set result [string range $text [expr {$index + 1}] [expr {$close - 1}]]
        set index [expr {$close + 1}]
        return $result
    }

    if {$character eq "\["} {
        set result {}
        incr index
        while {![toml::closed $text index "\]"]} {
            lappend result [toml::value $text index]
            toml::separator $text index "\]"
        }
        return $result
    }

    if {$character eq "\{"} {
        set result {}
        incr index
        while {![toml::closed $text index "\}"]} {
            set rest [string range $text $index end]
            if {![regexp {^([A-Za-z0-9_-]+)\s*=} $rest match name]} {
                error "inline table key expected"
            }
            incr index [string length $match]
            dict set result $name [toml::value $text index]
            toml::separator $text index "\}"
        }
        return $result
    }

    set rest [string range $text $index end]
    if {[regexp {^(true|false|[-+]?[0-9][0-9_]*(\.[0-9_]+)?([eE][-+]?[0-9]+)?)(?=[\s,\]\}]|$)} $rest word]} {
        incr index [string length $word]
        return [string map {_ {}} $word]
    }
    error "value expected at '[string range $text $index [expr {$index + 20}]]'"
}
