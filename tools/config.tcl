# Tables of a sign-off configuration, for the project's own scripts
#
# The configurations use a small part of TOML: tables and arrays of tables,
# one key a line, quoted strings, numbers, booleans, arrays of plain items
# (on one line or over several) and short inline tables. This reader takes
# just that and fails on any other line, so a script never works from a
# half-read configuration.

namespace eval config {}

# A value as text: a string without its quotes, an array as a Tcl list of its
# items, anything else as written
proc config::value {path text} {
    set text [string trim $text]
    if {[string index $text 0] eq "\""} {
        if {![regexp {^"([^"]*)"$} $text -> inner]} {
            error "$path: cannot read the string $text"
        }
        return $inner
    }
    if {[string index $text 0] eq "\["} {
        if {[string index $text end] ne "\]"} {
            error "$path: cannot read the array $text"
        }
        set items {}
        foreach item [regexp -all -inline {"[^"]*"|[^,\s\[\]]+} $text] {
            lappend items [string trim $item \"]
        }
        return $items
    }
    if {$text eq ""} {
        error "$path: a key has no value"
    }
    return $text
}

# Every table of a configuration and of the files that it includes, in order,
# as a list of {section fields} pairs, where fields is a dict of keys and
# values. An include is read where it stands, from the working directory.
proc config::tables {path} {
    if {[catch {open $path r} handle]} {
        error "cannot read the configuration $path: $handle"
    }
    set text [read $handle]
    close $handle

    set tables {}
    set section ""
    set fields {}
    set array_key ""
    set array_text ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]

        # An array over several lines ends at its closing bracket
        if {$array_key ne ""} {
            if {$line eq "" || [string index $line 0] eq "#"} continue
            append array_text " " $line
            if {[string index $line end] eq "\]"} {
                dict set fields $array_key [value $path $array_text]
                set array_key ""
            }
            continue
        }
        if {$line eq "" || [string index $line 0] eq "#"} continue

        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> name]} {
            if {$section ne "" || [dict size $fields]} {
                lappend tables [list $section $fields]
            }
            set section $name
            set fields {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key text]} {
            error "$path:$number: cannot read '$line'"
        }
        if {$section eq "" && $key eq "include"} {
            lappend tables {*}[tables [value $path $text]]
            continue
        }
        if {$text eq "\["} {
            set array_key $key
            set array_text "\["
            continue
        }
        dict set fields $key [value "$path:$number" $text]
    }
    if {$array_key ne ""} {
        error "$path: the array $array_key has no closing bracket"
    }
    if {$section ne "" || [dict size $fields]} {
        lappend tables [list $section $fields]
    }
    return $tables
}
