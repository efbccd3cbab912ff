#!/usr/bin/env tclsh
# md_table.tcl -- the project's reader of markdown pipe tables (the spec table, the unmet list,
# each cell's faults.md, the DRC rule-edge cases, and the tables the spec checker prints).
#   sourced:  md::read_table FILE HEADER NCOL -> list of {lineno cells} of the first table whose
#             header line starts with HEADER; escaped \| inside a cell stays a |; a malformed
#             table raises an error naming the file and line. md::parse_table TEXT HEADER NCOL
#             does the same on text.
#   run:      tclsh flow/md_table.tcl FILE HEADER NCOL -- the rows, one line each, cells separated
#             by a tab, `code` quotes dropped (for shell loops); exits 2 on a malformed or empty
#             table.
namespace eval md {}
proc md::read_table {file head ncol} {
    if {![file readable $file]} { error "$file: cannot read file" }
    set f [open $file]; set text [read $f]; close $f
    return [md::parse_table $text $head $ncol $file]
}
# md::parse_table TEXT HEADER NCOL ?NAME?: the same on text (a tool's printed output, e.g. the
# spec checker's row verdicts); NAME stands for the file in error messages
proc md::parse_table {text head ncol {file "text"}} {
    set lines [split $text \n]
    set rows {}; set in 0; set n 0
    foreach line $lines {
        incr n; set t [string trim $line]
        if {!$in} { if {[string match "$head*" $t]} { set in 1 }; continue }
        if {![string match |* $t]} break                  ;# table ended
        if {[regexp {^\|[\s|:-]*$} $t]} continue           ;# |---| rule
        # escaped pipes (\|) become a control char before splitting so that text like
        # |outp-outn| never shifts columns, then are restored
        set t [string map [list \\| \x01] $t]
        if {![string match *| $t]} { error "$file:$n: table line does not end in '|'" }
        set cells [lmap c [lrange [split $t |] 1 end-1] {string map [list \x01 |] [string trim $c]}]
        if {[llength $cells] != $ncol} { error "$file:$n: expected $ncol cells, found [llength $cells]" }
        lappend rows [list $n $cells]
    }
    if {!$in} { error "$file: no table header '$head'" }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} { puts stderr "md_table: error: usage: tclsh md_table.tcl FILE HEADER NCOL"; exit 2 }
    lassign $argv file head ncol
    if {[catch {md::read_table $file $head $ncol} rows]} { puts stderr "md_table: error: $rows"; exit 2 }
    if {![llength $rows]} { puts stderr "md_table: error: $file: table '$head' has no rows"; exit 2 }
    foreach r $rows { puts [join [lmap c [lindex $r 1] {string map {` ""} $c}] \t] }
}
