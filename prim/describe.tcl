# ----------------------------------------------------------------------
# describe.tcl  writes a cell's descriptor for the layout check
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root prim lib.tcl]
heida::load_library [file join $root prim]

# ---------------------------------------------------------------- JSON

proc quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $text]\""
}

proc object {pairs} {
    set fields {}
    foreach {key value} $pairs {
        lappend fields "[quoted $key]: $value"
    }
    return "\{[join $fields {, }]\}"
}

proc group_json {group} {
    set nets {}
    dict for {terminal net} [dict get $group nets] {
        lappend nets $terminal [quoted $net]
    }
    set fields [list \
        name    [quoted [dict get $group name]] \
        device  [quoted [dict get $group device]] \
        nets    [object $nets] \
        units   [expr {int([dict get $group units])}] \
        matched [expr {[dict get $group matched] ? "true" : "false"}]]
    foreach key {w l} {
        if {[dict exists $group $key]} {
            lappend fields $key [heida::fmt [dict get $group $key]]
        }
    }
    return [object $fields]
}

proc ring_json {ring} {
    set guards {}
    foreach guard [dict get $ring guards] {
        lappend guards [quoted $guard]
    }
    return [object [list \
        name   [quoted [dict get $ring name]] \
        kind   [quoted [dict get $ring kind]] \
        net    [quoted [dict get $ring net]] \
        dnwell [expr {[dict get $ring dnwell] ? "true" : "false"}] \
        guards "\[[join $guards {, }]\]"]]
}

# ---------------------------------------------------------------- cell

lassign $argv cell output
lassign [heida::cell_params $cell] primitive params
set descriptor [${primitive}::describe $cell $params]

set arrays {}
foreach array [dict get $descriptor arrays] {
    set groups {}
    foreach group [dict get $array groups] {
        lappend groups "\n      [group_json $group]"
    }
    lappend arrays "\n    [object [list \
        name   [quoted [dict get $array name]] \
        kind   [quoted [dict get $array kind]] \
        groups "\[[join $groups ,]\n    \]"]]"
}
set rings {}
foreach ring [dict get $descriptor rings] {
    lappend rings "\n    [ring_json $ring]"
}

set labels {}
foreach label [heida::field $descriptor labels {}] {
    lappend labels "\n    [object [list \
        net   [quoted [dict get $label net]] \
        layer [quoted [dict get $label layer]] \
        x     [heida::fmt [dict get $label x]] \
        y     [heida::fmt [dict get $label y]]]]"
}

set channel [open $output w]
puts $channel "\{\n  \"cell\": [quoted $cell],"
puts $channel "  \"arrays\": \[[join $arrays ,]\n  \],"
puts $channel "  \"rings\": \[[join $rings ,]\n  \],"
puts $channel "  \"labels\": \[[join $labels ,]\n  \]\n\}"
close $channel
