# Whole-file reads and writes

namespace eval files {}

# Read a whole file
proc files::read {path {what file}} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path is missing"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    return $text
}

# Write a whole file
proc files::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
