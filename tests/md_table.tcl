#!/usr/bin/env tclsh
# md_table.tcl FILE HEADER NCOL -- print the rows of the first markdown pipe table in FILE whose
# header line starts with HEADER, one line per row, cells separated by a tab (escaped \| kept
# as |, `code` quotes dropped). Exits 2 naming the file and line on a malformed table.
proc die {msg} { puts stderr "md_table: error: $msg"; exit 2 }
if {[llength $argv] != 3} { die "usage: tclsh md_table.tcl FILE HEADER NCOL" }
lassign $argv file head ncol
if {![file readable $file]} { die "$file: cannot read file" }
set f [open $file]; set lines [split [read $f] \n]; close $f
set in 0; set n 0; set rows 0
foreach line $lines {
    incr n; set t [string trim $line]
    if {!$in} { if {[string match "$head*" $t]} { set in 1 }; continue }
    if {![string match |* $t]} break
    if {[regexp {^\|[\s|:-]*$} $t]} continue
    set t [string map [list \\| \x01] $t]
    if {![string match *| $t]} { die "$file:$n: table line does not end in '|'" }
    set cells [lmap c [lrange [split $t |] 1 end-1] {string map [list \x01 | ` ""] [string trim $c]}]
    if {[llength $cells] != $ncol} { die "$file:$n: expected $ncol cells, found [llength $cells]" }
    puts [join $cells \t]
    incr rows
}
if {!$in} { die "$file: no table header '$head'" }
if {!$rows} { die "$file: table '$head' has no rows" }
