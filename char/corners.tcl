# ----------------------------------------------------------------------------
# corners.tcl    corners read from a signoff limits file
# ----------------------------------------------------------------------------

namespace eval corners {}

# ============================================================================
# Values
# ============================================================================

# Each reader takes the text from the start of a value and returns the value
# and the text after it.
proc corners::value {text} {
    set text [string trimleft $text]
    set first [string index $text 0]
    switch -- $first {
        \" { return [string_value $text] }
        '  { return [literal_value $text] }
        \[ { return [array_value $text] }
        \{ { return [table_value $text] }
    }
    if {[regexp {^(true|false)(.*)$} $text -> word rest]} {
        return [list [expr {$word eq "true"}] $rest]
    }
    if {[regexp {^([+-]?[0-9][0-9_]*(\.[0-9][0-9_]*)?([eE][+-]?[0-9]+)?)(.*)$} \
            $text -> number - - rest]} {
        return [list [string map {_ {}} $number] $rest]
    }
    error "no value at \"[string range $text 0 20]\""
}

proc corners::string_value {text} {
    set result ""
    set index 1
    set length [string length $text]
    while {$index < $length} {
        set char [string index $text $index]
        if {$char eq "\""} {
            return [list $result [string range $text [expr {$index + 1}] end]]
        }
        if {$char eq "\\"} {
            incr index
            set escape [string index $text $index]
            switch -- $escape {
                n  { append result \n }
                t  { append result \t }
                \" { append result \" }
                \\ { append result \\ }
                default { error "unknown escape \\$escape in a string" }
            }
        } else {
            append result $char
        }
        incr index
    }
    error "string not closed"
}

proc corners::literal_value {text} {
    set end [string first ' $text 1]
    if {$end < 0} {
        error "string not closed"
    }
    return [list [string range $text 1 [expr {$end - 1}]] [string range $text [expr {$end + 1}] end]]
}

proc corners::array_value {text} {
    set items {}
    set text [string trimleft [string range $text 1 end]]
    while {1} {
        if {$text eq ""} {
            error "array not closed on its line"
        }
        if {[string index $text 0] eq "\]"} {
            return [list $items [string range $text 1 end]]
        }
        lassign [value $text] item text
        lappend items $item
        set text [string trimleft $text]
        if {[string index $text 0] eq ","} {
            set text [string trimleft [string range $text 1 end]]
        } elseif {[string index $text 0] ne "\]"} {
            error "array items need commas"
        }
    }
}

proc corners::table_value {text} {
    set items [dict create]
    set text [string trimleft [string range $text 1 end]]
    if {[string index $text 0] eq "\}"} {
        return [list $items [string range $text 1 end]]
    }
    while {1} {
        if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $text -> key text]} {
            error "inline table needs key = value"
        }
        lassign [value $text] item text
        dict set items $key $item
        set text [string trimleft $text]
        switch -- [string index $text 0] {
            ,  { set text [string trimleft [string range $text 1 end]] }
            \} { return [list $items [string range $text 1 end]] }
            default { error "inline table not closed on its line" }
        }
    }
}

# ============================================================================
# File
# ============================================================================

# Every line must be blank, a comment, a table header or key = value, so a
# garbled line stops the run instead of dropping a corner.
proc corners::read {path} {
    if {[catch {open $path} channel]} {
        error "cannot open limits file $path"
    }
    set lines [split [::read $channel] \n]
    close $channel

    set corners {}
    set table ""
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $text -> name]} {
            if {$table eq "corner"} {
                lappend corners [list $current $start]
            }
            set table $name
            set current [dict create]
            set start $number
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $text -> name]} {
            if {$table eq "corner"} {
                lappend corners [list $current $start]
            }
            set table ""
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $text -> key rest]} {
            error "$path:$number: cannot read \"$text\""
        }
        if {[catch {value $rest} parsed]} {
            error "$path:$number: $parsed"
        }
        lassign $parsed item rest
        set rest [string trim $rest]
        if {$rest ne "" && [string index $rest 0] ne "#"} {
            error "$path:$number: text after the value: \"$rest\""
        }
        if {$table eq "corner"} {
            if {[dict exists $current $key]} {
                error "$path:$number: $key given twice"
            }
            dict set current $key $item
        }
    }
    if {$table eq "corner"} {
        lappend corners [list $current $start]
    }

    set result {}
    set names {}
    foreach entry $corners {
        lassign $entry corner start
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path:$start: corner has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "$path:$start: corner $key is not a number"
            }
        }
        set name [dict get $corner name]
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "$path:$start: corner name \"$name\" is not a plain word"
        }
        if {$name in $names} {
            error "$path:$start: corner $name given twice"
        }
        lappend names $name
        lappend result [dict create name $name process [dict get $corner process] \
            vdd [expr {double([dict get $corner vdd])}] temp [expr {double([dict get $corner temp])}]]
    }
    if {[llength $result] == 0} {
        error "$path: no \[\[corner\]\]"
    }
    return $result
}

proc corners::find {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "unknown corner $name"
}
