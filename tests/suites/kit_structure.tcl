# Structure check: passes on generated ring cells, and fails, naming the item, on copies with a
# ring deleted (kit/structure.tcl -fault); also fails when the net label is renamed. Planted damages of
# issue 35 (tests/cases/structure/, applied to copies by `kit/structure.tcl -fault edit`): a ring side
# shortened by one contact pitch, a dummy with a floating terminal, a ring on the wrong supply; and inputs
# that cannot be read (record, layout, magic), each of which must stop the check with a line naming it.
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
set base [file join build test kit_structure]
file delete -force $base
file mkdir $base
foreach {cell args} {st_psub {w 4 h 3} st_double {double 1 w 6 h 5} st_nwell {kind nwell net VDD gap left gapw 1.7 w 5 h 6}} {
    set dir [file join $base $cell]
    ::t::case $cell/generate {
        lassign [::t::run tclsh kit/generate.tcl ring $cell $dir {*}$args] rc msg
        list [expr {$rc == 0}] $msg
    }
    ::t::case $cell/pass {
        lassign [::t::run tclsh kit/structure.tcl $dir $cell] rc msg
        list [expr {$rc == 0 && [string match "*structure PASS*" $msg]}] [lindex [split $msg \n] end]
    }
}
foreach {cell ring} {st_psub gr st_double gr_o st_double gr st_nwell gr} {
    set f [file join $base ${cell}_no_$ring]
    ::t::case $cell/ring-$ring-deleted-fails {
        lassign [::t::run tclsh kit/structure.tcl -fault ring $ring [file join $base $cell] $cell $f] rc msg
        if {$rc} {error "fault helper: $msg"}
        lassign [::t::run tclsh kit/structure.tcl $f $cell] rc msg
        set last [lindex [split $msg \n] end]
        list [expr {$rc != 0 && [string match "*ring $ring:*" $last]}] $last
    }
}
# Label renamed: ring present and closed but no longer connected to its net.
::t::case st_psub/label-renamed-fails {
    set src [file join $base st_psub]; set f [file join $base st_psub_relabel]
    file delete -force $f; file copy $src $f
    set fh [open $f/st_psub.mag]; set d [read $fh]; close $fh
    set d [regsub -all {(rlabel metal1 [-0-9 ]+) VSUB} $d {\1 OTHER}]
    set fh [open $f/st_psub.mag w]; puts -nonewline $fh $d; close $fh
    lassign [::t::run tclsh kit/structure.tcl $f st_psub] rc msg
    set last [lindex [split $msg \n] end]
    list [expr {$rc != 0 && [string match "*not connected to a label VSUB*" $last]}] $last
}
# Every generator with rings or dummies: a fresh cell passes, and a copy with one ring (where it
# has one) or one dummy deleted from the layout fails naming that item.
foreach {gen cell args ring dummy} {
    mirror  sk_mir    {dev nfet w 2 l 4 nf 1 mult 1,8 diode 1}                       ring DUM0
    pair    sk_pair   {dev nfet w 2 l 4 nf 4 pattern cc}                              ring DUM5
    ladder  sk_lad    {N 4 w 0.35 l 1 interleave 1 ndummy 2 dummy_between 1 dummynet DUM subnet VSS} gr R1
    mimarray sk_mim   {rows 2 cols 2 w 3 l 3 dummy 1}                                 {} D0_1
    pnparray sk_pnp   {size 0.68 N 8 dummy 1}                                         {} D2
    fetrows sk_fr     {rows 'nfet 0.42 0.5 A Y X;nfet 0.42 0.5 B X VSS|pfet 0.84 0.5 A VDD Y;pfet 0.84 0.5 B Y VDD'} ring1 DUM1
} {
    set dir [file join $base $cell]
    ::t::case $cell/generate-pass {
        lassign [::t::run tclsh kit/generate.tcl $gen $cell $dir {*}$args] rc msg
        if {$rc} {error "generate: $msg"}
        lassign [::t::run tclsh kit/structure.tcl $dir $cell] rc msg
        list [expr {$rc == 0 && [string match "*structure PASS*" $msg]}] [lindex [split $msg \n] end]
    }
    foreach {what name} [list ring $ring dummy $dummy] {
        if {$name eq ""} continue
        set f [file join $base ${cell}_no_$name]
        ::t::case $cell/$what-$name-deleted-fails {
            lassign [::t::run tclsh kit/structure.tcl -fault $what $name $dir $cell $f] rc msg
            if {$rc} {error "fault helper: $msg"}
            lassign [::t::run tclsh kit/structure.tcl $f $cell] rc msg
            set last [lindex [split $msg \n] end]
            list [expr {$rc != 0 && [string match "*$what $name*" $msg]}] $last
        }
    }
}

# ---- planted damages (issue 35) on copies of the cells generated above ----
# One contact pitch of a ring: the tap contact's size from the ring generator (kit/gen_guardring.tcl,
# gr_geo cont) plus the cut spacing Magic writes for it (the kit's tech file, cifoutput style gdsii,
# layer CONT: squares-grid BORDER SIZE SPACING, nm); the two sizes must agree.
set pitch ""
::t::case contact-pitch {
    set ip [interp create]
    $ip eval [list source [file join $::t::root kit gen_guardring.tcl]]
    set cont [$ip eval {dict get $bk::gr_geo cont}]
    interp delete $ip
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set tech [::t::readfile [file join $pdk sky130A libs.tech magic sky130A.tech]]
    # (plain string searches: a non-greedy regexp over the whole tech file takes seconds)
    set a [string first "\ncifoutput\n" $tech]
    if {$a < 0} {error "no cifoutput section in the tech file"}
    set e [string first "\nend\n" $tech $a]
    set cif [string range $tech $a [expr {$e < 0 ? "end" : $e}]]
    set a [string first "style gdsii\n" $cif]
    if {$a < 0} {error "no cifoutput style gdsii in the tech file"}
    set e [string first "\nstyle " $cif $a]
    set gds [string range $cif $a [expr {$e < 0 ? "end" : $e}]]
    if {![regexp {\n\s*scalefactor\s+\d+\s+nanometers} $gds]} {error "cifoutput style gdsii is not in nanometers"}
    if {![regexp {\n\s*layer\s+CONT\s[^\n]*\n\s*squares-grid\s+(\d+)\s+(\d+)\s+(\d+)} $gds - - size sp]} {error "no squares-grid for layer CONT in cifoutput style gdsii"}
    if {abs($size/1000.0 - $cont) > 1e-9} {error "contact size: kit/gen_guardring.tcl $cont um, tech file [expr {$size/1000.0}] um"}
    set pitch [expr {$cont + $sp/1000.0}]
    list [expr {$pitch > 0}] "$pitch um (contact $cont um from kit/gen_guardring.tcl + spacing [expr {$sp/1000.0}] um from the tech file)"
}
# Each row: case name, cell, edit script, its parameters (@P@ = the contact pitch), then the item the
# check must name and the words its finding must hold. The damaged copy must fail with exit 1 (a finding,
# not an unreadable input) and the FAIL line must name that item.
proc planted {name cell script params item expect} {
    global base pitch
    ::t::case $cell/$name [list apply {{cell script params item expect name} {
        global base pitch
        if {[string match *@P@* $params] && $pitch eq ""} {error "no contact pitch (case contact-pitch)"}
        set params [string map [list @P@ $pitch] $params]
        set f [file join $base ${cell}__$name]
        lassign [::t::run tclsh kit/structure.tcl -fault edit tests/cases/structure/$script.tcl [file join $base $cell] $cell $f {*}$params] rc msg
        if {$rc} {error "fault helper: $msg"}
        set edit [lsearch -inline -all -not [split $msg \n] "*fault copy edited*"]
        lassign [::t::run tclsh kit/structure.tcl $f $cell] rc msg
        set last [lindex [split $msg \n] end]
        set itemline [lsearch -inline [split $msg \n] "FAIL $item *"]
        set ok [expr {$rc == 1 && [string match "structure FAIL $cell:*" $last] && [string match "*$item: *$expect*" $last]}]
        list $ok "[join $edit { }] => [string trim $itemline]"
    }} $cell $script $params $item $expect $name]
}
# undamaged copies (a script that changes nothing): the copy and save alone do not fail a cell
foreach cell {sk_mir sk_pair sk_fr} {
    ::t::case $cell/copy-unchanged-passes {
        set f [file join $base ${cell}__unchanged]
        lassign [::t::run tclsh kit/structure.tcl -fault edit tests/cases/structure/unchanged.tcl [file join $base $cell] $cell $f] rc msg
        if {$rc} {error "fault helper: $msg"}
        lassign [::t::run tclsh kit/structure.tcl $f $cell] rc msg
        list [expr {$rc == 0 && [string match "*structure PASS $cell:*" $msg]}] [lindex [split $msg \n] end]
    }
}
# a. one ring side shortened by one contact pitch at one end: the ring no longer closes
planted ring-short-pitch   sk_mir  ring_short  {ring ring side bottom end low pitch @P@}  {ring ring}  {missing or open: bottom side tap}
planted ring-short-pitch   sk_pair ring_short  {ring ring side top end high pitch @P@}    {ring ring}  {missing or open: top side tap}
planted ring1-short-pitch  sk_fr   ring_short  {ring ring1 side left end high pitch @P@}  {ring ring1} {missing or open: left side tap}
# b. one dummy with a floating terminal (the strap tying its inner source/drain to the rail cut)
planted dummy-DUM0-floating  sk_mir  dummy_float {dummy DUM0}  {dummy DUM0}  {device terminal(s) on a_*, not tied to S}
planted dummy-DUM11-floating sk_pair dummy_float {dummy DUM11} {dummy DUM11} {device terminal(s) on a_*, not tied to S}
planted dummy-DUM3-floating  sk_fr   dummy_float {dummy DUM3}  {dummy DUM3}  {device terminal(s) on a_*, not tied to VDD}
# c. one ring on the wrong supply: fetrows' psub ring0 (VSS) put on VDD, its own VSS label left on it; the
#    same with the label moved too; and ring0 left tied to VSS but labelled VDD
planted ring0-on-VDD          sk_fr ring_supply {ring ring0 to ring1}                     {ring ring0} {recorded on VSS but also connected to VDD: on the wrong net}
planted ring0-on-VDD-relabel  sk_fr ring_supply {ring ring0 to ring1 label move}          {ring ring0} {not connected to a label VSS (connected to VDD: on the wrong net)}
planted ring0-labelled-VDD    sk_fr ring_supply {ring ring0 to ring1 tie keep label move} {ring ring0} {recorded on VSS but also connected to VDD: on the wrong net}

# ---- inputs that cannot be read: the check stops with one line naming the problem (exit != 0, no
# Tcl stack trace, never PASS). Each works on a copy of sk_mir with one input removed or garbled.
proc unreadable {name setup expect {tclsh tclsh}} {
    ::t::case unreadable/$name [list apply {{name setup expect tclsh} {
        global base
        set f [file join $base unreadable_$name]
        file delete -force $f
        file copy [file join $base sk_mir] $f
        file delete -force [file join $f struct]
        apply [list {f} $setup] $f
        lassign [::t::run {*}$tclsh kit/structure.tcl $f sk_mir] rc msg
        set trace [regexp {while executing|invoked from within|\n    \(} $msg]
        set ok [expr {$rc != 0 && !$trace && ![string match "*structure PASS*" $msg] && [string match "*$expect*" $msg]}]
        list $ok "exit $rc: [string trim [lindex [split [string trim $msg] \n] end]]"
    }} $name $setup $expect $tclsh]
}
proc wr {f text} {set fh [open $f w]; puts -nonewline $fh $text; close $fh}
unreadable record-missing    {file delete $f/sk_mir.rec.tcl}                                   {structure: no sk_mir.rec.tcl in}
unreadable record-empty      {wr $f/sk_mir.rec.tcl "# structure record of sk_mir\n"}          {record sk_mir.rec.tcl is empty}
unreadable record-not-dict   {wr $f/sk_mir.rec.tcl "generator mirror rings\n"}               {record sk_mir.rec.tcl is not a Tcl dict}
unreadable record-unbalanced {wr $f/sk_mir.rec.tcl "generator mirror\nrings \{\{name ring net B\n"} {record sk_mir.rec.tcl is not a Tcl dict}
unreadable record-no-rings   {wr $f/sk_mir.rec.tcl [regsub -line {^rings .*$} [::t::readfile $f/sk_mir.rec.tcl] ""]}     {record sk_mir.rec.tcl has no 'rings' list}
unreadable record-no-dummies {wr $f/sk_mir.rec.tcl [regsub -line {^dummies .*$} [::t::readfile $f/sk_mir.rec.tcl] ""]}   {record sk_mir.rec.tcl has no 'dummies' list}
unreadable record-ring-no-inner {wr $f/sk_mir.rec.tcl [regsub {inner \{[^\}]*\} } [::t::readfile $f/sk_mir.rec.tcl] ""]} {ring 0 (ring) has no 'inner'}
unreadable layout-missing    {file delete $f/sk_mir.mag}                                       {no sk_mir.mag in}
unreadable layout-empty      {wr $f/sk_mir.mag ""}                                             {sk_mir.mag is empty: layout has no top cell sk_mir}
unreadable layout-not-magic  {wr $f/sk_mir.mag "this is not a layout\n"}                      {sk_mir.mag is not a Magic layout}
unreadable layout-no-content {wr $f/sk_mir.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>\n"} {layout sk_mir: no content (no paint, no subcells)}
unreadable layout-format-error {wr $f/sk_mir.mag "magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 zz\n"} {contained a format error}
# magic failing: a stand-in first on PATH (tests/cases/structure/magic-*/magic, deliberate test bugs), and
# no magic on PATH at all (an empty folder as PATH, tclsh by its full name)
set emptybin [file join $::t::root $base nobin]
file mkdir $emptybin
unreadable magic-exit1   {} {magic exited 1 while flattening and extracting sk_mir}  [list env PATH=[file join $::t::root tests cases structure magic-exit1]:$env(PATH) tclsh]
unreadable magic-silent  {} {magic stopped before the end of its script}          [list env PATH=[file join $::t::root tests cases structure magic-silent]:$env(PATH) tclsh]
unreadable magic-missing {} {magic could not be run}                              [list env PATH=$emptybin [info nameofexecutable]]
