# magic_steps.tcl -- every Magic step of the flow, run in batch by flow/magic.sh:
#   STEP=layout  CELL LAYSCRIPT OUTDIR      build the cell from its layout script, write .mag files
#   STEP=drc     CELL MAG OUTDIR [SEARCH]   full DRC count + listing, then GDS for KLayout
#   STEP=lvs     CELL MAG OUTDIR [SEARCH]   hierarchical extraction -> OUTDIR/CELL.spice
#   STEP=rcx     CELL MAG OUTDIR RC [SEARCH] [RCX_IGNORE]  flat R+C extraction in RC corner RC -> OUTDIR/CELL_rcx.spice
#   STEP=mutate  MAG OUTDIR MUTATION MARGS   paint (short) or erase (open) a layer in boxes of the top cell, save it
# Parameters come from the environment. Any Tcl error exits 1 (Magic itself would exit 0).

set ::flowdir [file dirname [file normalize [info script]]]
set ::cwd0 [pwd]   ;# relative paths in the environment are relative to where make ran
# no file locks: the gates read one layout in several Magic runs at once (make -j), and a lock
# held by another run would print "already locked ... Opening read-only" into the read open_top
# judges; no step writes a file another run reads (layout and mutate write their own folder)
locking disable

proc env_or {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    if {$default eq ""} { error "environment variable $name is not set" }
    return $default
}

# Magic's messages while it reads a layout, caught from its output channels (a channel transform
# that keeps what is written and passes it on): Magic reports a file it could not read, a format
# error or an unknown layer there and goes on with what it has, so the read is judged on them
proc catch_output {cmd chan args} {
    switch -- $cmd {
        initialize { return {initialize finalize write} }
        write { append ::read_log [lindex $args 0]; return [lindex $args 0] }
    }
    return ""
}

# open the top cell from its .mag, with any extra search folders (a fixture's subcells), and read
# the whole hierarchy now. The read must be clean and complete, else no step has checked what it
# was given: every line Magic printed while reading says a cell was read from one of these
# folders, every cell of the hierarchy is one it read, and none holds neither paint nor a subcell
# (a file Magic could not read becomes an empty cell). ::cells gets {cell paint-types children}
# for each cell, the top first.
proc open_top {} {
    set mag [file normalize [file join $::cwd0 [env_or MAG]]]
    if {![file exists $mag]} { error "layout not found: $mag" }
    set dirs {}
    foreach d [split [env_or SEARCH " "] " :"] { if {$d ne ""} { lappend dirs [file normalize [file join $::cwd0 $d]] } }
    lappend dirs [file dirname $mag]
    foreach d $dirs { addpath $d }
    set top [file rootname [file tail $mag]]
    set ::read_log ""
    chan push stdout catch_output
    chan push stderr catch_output
    set failed [catch { load $top -dereference; select top cell; expand } msg]
    chan pop stderr
    chan pop stdout
    if {$failed} { error "reading $mag: $msg" }
    set read [dict create]
    set other {}
    foreach line [split [string trimright $::read_log \n] \n] {
        if {([regexp {^Cell (\S+) read from path (\S+)$} $line -> c p] && [file normalize $p] in $dirs)
            || ([regexp {^Cell (\S+) read from current working directory$} $line -> c] && [set p [pwd]] in $dirs)} {
            dict set read $c $p
        } else {
            # a binary file echoed back: its bytes shown as "?", the line cut at 160 characters
            lappend other [string range [regsub -all {[^\x20-\x7e]} [string trim $line] ?] 0 159]
        }
    }
    if {[llength $other]} { error "reading $mag: Magic reported: [join [lrange $other 0 5] { | }]" }
    set ::cells {}
    set todo [list $top]
    set seen {}
    while {[llength $todo]} {
        set todo [lassign $todo c]
        if {$c in $seen} continue
        lappend seen $c
        if {![dict exists $read $c]} { error "reading $mag: cell $c of its hierarchy was not read from a .mag file in [join $dirs {, }]" }
        set kids [lsort -unique [cellname list children $c]]
        lappend todo {*}$kids
        load $c
        select top cell
        set bbox [box values]
        select clear
        box values {*}$bbox
        select area
        set paint [lindex [what -list] 0]
        select clear
        if {$paint eq "" && $kids eq ""} { error "reading $mag: cell $c holds no paint and no subcell: an empty layout is not one to check" }
        lappend ::cells [list $c [llength $paint] $kids]
    }
    load $top
    select top cell
    return $top
}

proc step_layout {} {
    set cell [env_or CELL]
    set ::outdir [file normalize [env_or OUTDIR]]
    set script [file normalize [env_or LAYSCRIPT]]
    if {![file exists $script]} { error "layout script not found: $script" }
    file mkdir $::outdir
    foreach f [glob -nocomplain -directory $::outdir *.mag] { file delete $f }
    cd $::outdir
    uplevel #0 [list source $script]
    if {[lsearch [cellname list allcells] $cell] < 0} { error "layout script $script made no cell '$cell'" }
    load $cell
    writeall force
}

proc step_drc {} {
    set outdir [file normalize [env_or OUTDIR]]
    file mkdir $outdir
    cd $outdir
    set top [open_top]
    # the hierarchy Magic read (open_top), for the check that the GDS written below holds it
    set f [open [file join $outdir magic_cells.txt] w]
    foreach c $::cells {
        lassign $c name npaint kids
        puts $f "cell $name paint $npaint children [expr {$kids eq {} ? {-} : [join $kids ,]}]"
    }
    close $f
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    if {![string is integer -strict $n]} { error "drc list count total gave '$n', not a count" }
    set f [open [file join $outdir magic_drc.txt] w]
    puts $f "count $n"
    # list the reasons in a box 1 um larger than the cell: Magic may mark an error just outside
    # the cell's edge (a too narrow shape on its boundary), which the cell's own box would miss
    select top cell
    box grow c 1um
    foreach {why boxes} [drc listall why] { puts $f "[llength $boxes] $why" }
    close $f
    gds write [file join $outdir $top.gds]
}

proc step_lvs {} {
    set outdir [file normalize [env_or OUTDIR]]
    file mkdir $outdir
    cd $outdir
    set top [open_top]
    extract path $outdir
    extract all
    ext2spice lvs
    ext2spice -p $outdir -o [file join $outdir $top.spice]
}

# Flat R+C extraction (extresist is unreliable on hierarchy) in the RC corner RC (nom, hrhc,
# lrlc, hrlc, lrhc: Magic's extract style ngspice(<rc>), nom = ngspice()); the .ext file records
# the style and flow/rcx_gate.tcl checks it is the one asked for. Nets in RCX_IGNORE (default
# the supplies) keep their capacitance but get no resistor network: Magic models the substrate
# and n-well under the devices as a one-dimensional chain of well resistors from device to
# device, blind to the tap strips beside them, which on the comparator's input pair alone made a
# 4 mV systematic offset that the real substrate (tapped 0.5 um away) does not have.
# Two netlists come out of the one extraction: OUTDIR/CELL_conly.spice, capacitance only (the
# reference flow/rcx_gate.tcl holds each net's capacitance against), and OUTDIR/CELL_rcx.spice,
# with each net's capacitance spread over its resistor network once (rcx_caps_once). The
# extraction runs without "extract do resistance": extresist is called here, and with that
# option Magic 8.3.629 writes each net's substrate capacitance up to 5 % larger (tail 5.97
# against 5.70 fF at nom) than its capacitance-only extraction of the same layout.
proc step_rcx {} {
    set outdir [file normalize [env_or OUTDIR]]
    set rc [env_or RC]
    if {$rc ni {nom hrhc lrlc hrlc lrhc}} { error "unknown RC corner '$rc' (known: nom hrhc lrlc hrlc lrhc)" }
    set style [expr {$rc eq "nom" ? "ngspice()" : "ngspice($rc)"}]
    file mkdir $outdir
    cd $outdir
    set top [open_top]
    cellname rename $top ${top}_hier
    flatten $top
    load $top
    select top cell
    extract style $style
    extract path $outdir
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist off
    ext2spice -p $outdir -o [file join $outdir ${top}_conly.spice]
    ext2sim labels on
    ext2sim -p $outdir
    extresist tolerance 10
    foreach net [env_or RCX_IGNORE "VSS VDD"] { extresist ignore $net }
    extresist all
    rcx_caps_once $outdir $top
    ext2spice extresist on
    ext2spice -p $outdir -o [file join $outdir ${top}_rcx.spice]
}

# The resistor network of a net must carry the net's capacitance once. Magic 8.3.629's extresist
# does not: it gives the sub-nodes of each net it splits (the rnode records of TOP.res.ext) the
# net's coupling capacitance, moved to the substrate, and none of its substrate capacitance, while
# ext2spice still writes the coupling capacitors and the net's substrate capacitance at the net's
# own name (the extraction record TOP.ext). Each signal net thus carried its coupling twice (tail
# 32.0 against 18.7 fF). Here the sub-nodes take the net's substrate capacitance instead, shared
# in the proportions extresist gave them (its share by area), and the net's own record gives its
# substrate capacitance up; a net whose sub-nodes got nothing (no coupling) keeps it whole at its
# name. Stops, writing nothing, when the sub-nodes of a net do not carry exactly the net's
# coupling: then extresist did something this step does not undo.
proc rcx_caps_once {outdir top} {
    set extf [file join $outdir $top.ext]
    set resf [file join $outdir $top.res.ext]
    foreach f [list $extf $resf] { if {![file readable $f]} { error "R+C capacitance: no $f" } }
    set fh [open $extf]; set ext [split [read $fh] \n]; close $fh
    set fh [open $resf]; set res [split [read $fh] \n]; close $fh
    # substrate C of each net and its coupling C, aF
    foreach line $ext {
        if {[regexp {^node "([^"]+)" \S+ (\S+) } $line -> n c]} { set sub($n) $c; set cpl($n) 0.0 }
    }
    foreach line $ext {
        if {[regexp {^cap "([^"]+)" "([^"]+)" (\S+)$} $line -> a b c]} {
            foreach n [list $a $b] {
                if {![info exists cpl($n)]} { error "R+C capacitance: $extf: cap on '$n', which has no node record" }
                set cpl($n) [expr {$cpl($n) + $c}]
            }
        }
    }
    # the sub-nodes of each split net: rnode "NET" or "NET.<letter><n>"
    foreach line $res {
        if {![regexp {^rnode "([^"]+)" \S+ (\S+) } $line -> name c]} continue
        set n $name
        if {![info exists sub($n)]} { regsub {\.[a-z]+[0-9]+$} $name {} n }
        if {![info exists sub($n)]} { error "R+C capacitance: $resf: sub-node '$name' of no net of $extf" }
        if {![info exists got($n)]} { set got($n) 0.0 }
        set got($n) [expr {$got($n) + $c}]
    }
    foreach n [array names got] {
        if {abs($got($n) - $cpl($n)) > 1e-4 * $cpl($n) + 0.01} {
            error "R+C capacitance: net $n: extresist gave its sub-nodes [format %.2f $got($n)] aF, its coupling is [format %.2f $cpl($n)] aF: not the distribution this step undoes"
        }
    }
    set out {}
    foreach line $res {
        if {[regexp {^(rnode "([^"]+)" \S+ )(\S+)( .*)$} $line -> head name c tail]} {
            set n $name
            if {![info exists sub($n)]} { regsub {\.[a-z]+[0-9]+$} $name {} n }
            if {$got($n) > 0} { set line "$head[format %.6g [expr {$sub($n) * $c / $got($n)}]]$tail" }
        }
        lappend out $line
    }
    set fh [open $resf w]; puts -nonewline $fh [join $out \n]; close $fh
    set out {}
    foreach line $ext {
        if {[regexp {^(node "([^"]+)" \S+ )\S+( .*)$} $line -> head n tail] && [info exists got($n)] && $got($n) > 0} {
            set line "${head}0$tail"
        }
        lappend out $line
    }
    set fh [open $extf w]; puts -nonewline $fh [join $out \n]; close $fh
}

# STEP=mutate MAG OUTDIR MUTATION MARGS: a planted layout fault for the gates' own tests
# (flow/mutate_layout.sh copies the cell's .mag files into OUTDIR and calls this on the copy of
# the top cell, MAG). MUTATION short paints, open erases layer LAYER of MARGS = "LAYER X1 Y1 X2
# Y2 [X1 Y1 X2 Y2 ...]" (um) in each box of the top cell only, then saves it. An open whose box
# holds none of LAYER in the top cell fails, naming the subcells whose LAYER lies there if that
# is why.
proc step_mutate {} {
    set outdir [file normalize [env_or OUTDIR]]
    set mut [env_or MUTATION]
    if {$mut ni {short open}} { error "unknown mutation '$mut' (this step knows: short open)" }
    set margs [env_or MARGS]
    if {[llength $margs] < 5 || ([llength $margs] - 1) % 4 != 0} { error "$mut: expected LAYER X1 Y1 X2 Y2 \[X1 Y1 X2 Y2 ...\] (um), got '$margs'" }
    set layer [lindex $margs 0]
    set type [tech layers $layer]
    if {$type eq ""} { error "$mut: unknown layer '$layer'" }
    set boxes {}
    foreach {x1 y1 x2 y2} [lrange $margs 1 end] {
        foreach v {x1 y1 x2 y2} {
            if {![string is double -strict [set $v]]} { error "$mut: [string toupper $v] '[set $v]' is not a number (um)" }
        }
        if {$x1 >= $x2 || $y1 >= $y2} { error "$mut: empty box ($x1 $y1) ($x2 $y2): need X1 < X2 and Y1 < Y2" }
        lappend boxes [list $x1 $y1 $x2 $y2]
    }
    cd $outdir
    set top [open_top]
    foreach b $boxes {
        lassign $b x1 y1 x2 y2
        set where "box ($x1 $y1) ($x2 $y2) um"
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        select clear
        select area $type
        set found [lindex [what -list] 0]
        select clear
        if {$mut eq "open"} {
            if {$found eq ""} {
                # is the layer there in a subcell? look in a flattened copy (never saved)
                flatten __mutate_flat
                load __mutate_flat
                box values ${x1}um ${y1}um ${x2}um ${y2}um
                select area $type
                set inflat [lindex [what -list] 0]
                select clear
                load $top
                box values ${x1}um ${y1}um ${x2}um ${y2}um
                select area
                set subs [lmap c [lindex [what -list] 2] {lindex $c 0}]
                select clear
                if {$inflat ne ""} {
                    error "open: nothing erased: the $type in the $where is not drawn in top cell $top but in subcell(s) [join $subs {, }]: pick a wire of the top cell"
                }
                error "open: nothing erased: no $type in the $where (top cell $top or its subcells)"
            }
            erase $type
        } else {
            paint $type
        }
        puts "MUTATE $mut $type $where in $top (top-cell $type there before: [expr {$found eq {} ? {none} : $found}])"
    }
    select top cell
    save $top
}

if {[catch {step_[env_or STEP]} msg]} {
    puts stderr "magic ([env_or STEP]): $msg"
    exit 1
}
exit 0
