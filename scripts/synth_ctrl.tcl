yosys -import

proc fail {msg} {
    puts stderr "synth_ctrl.tcl: ERROR: $msg"
    exit 1
}

# kit and source paths
set repo [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set pdk  [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set lib  [file join $pdk lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set spi  [file join $pdk spice sky130_fd_sc_hd.spice]
set rtl  [file join $repo rtl fm_ctrl.sv]
set out  [file join $repo build ctrl fm_ctrl.v]
foreach f [list $lib $spi $rtl] {
    if {![file readable $f]} { fail "cannot read $f" }
}

proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# liberty cells and spice subcircuits
set libnames {}
foreach {whole name} [regexp -all -inline -line -- \
        {^\s*cell\s*\(\s*"?(sky130_fd_sc_hd__[A-Za-z0-9_]+)"?\s*\)} [slurp $lib]] {
    lappend libnames $name
}
set libnames [lsort -unique $libnames]
set spinames {}
foreach {whole name} [regexp -all -inline -line -nocase -- \
        {^\.subckt\s+(sky130_fd_sc_hd__\S+)} [slurp $spi]] {
    lappend spinames $name
}
set spinames [lsort -unique $spinames]
if {[llength $libnames] == 0} { fail "no cells found in $lib" }
if {[llength $spinames] == 0} { fail "no subcircuits found in $spi" }

# families kept from abc
set excluded_families {
    *lpflow* *dlygate* *dlymetal* *clkdly* *clkbuf* *clkinv* *probe*
    *conb* *tap* *fill* *decap* *diode* *macro* *bufbuf* *bufinv*
    *__fa_* *__fah* *__ha_*
}

# offer abc only drive-2 cells that have a spice model. a drive-1 cell is too
# weak for a bank gate output (about 100 fF), and the deck needs a subcircuit
# for every cell.
set dont_use {}
set offered {}
foreach c $libnames {
    set why ""
    if {[lsearch -exact $spinames $c] < 0} {
        set why "no SPICE model"
    } elseif {![string match *_2 $c]} {
        set why "not drive 2"
    } else {
        foreach pat $excluded_families {
            if {[string match $pat $c]} { set why "excluded family"; break }
        }
    }
    if {$why ne ""} {
        lappend dont_use -dont_use $c
    } else {
        lappend offered $c
    }
}
if {[llength $offered] == 0} { fail "no cells left to offer abc" }
puts "synth_ctrl.tcl: [llength $libnames] Liberty cells, [llength $spinames] SPICE subcircuits, [llength $offered] offered to abc"

# kit cells as blackboxes
read_liberty -lib $lib

# elaborate
read_slang $rtl
hierarchy -check -top fm_ctrl
synth -top fm_ctrl -flatten
select -assert-none t:\$dff t:\$_DFF_* t:\$_DLATCH_* t:\$dlatch t:\$mem*

# map to the kit
# abc hangs when TMPDIR is a long path. run yosys with TMPDIR=/tmp.
abc -liberty $lib {*}$dont_use
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# pdb and pdx each drive about 200 fF of analog gates. the inverter on pdb is
# resized from inv_2 to inv_4, and pdx gets a buf_4 from pd because abc leaves
# it as a plain wire.
select -assert-count 1 w:pdb %ci1 c:* %i
select -assert-count 1 w:pdb %ci1 t:sky130_fd_sc_hd__inv_2 %i
chtype -set sky130_fd_sc_hd__inv_4 w:pdb %ci1 t:sky130_fd_sc_hd__inv_2 %i
select -assert-count 0 w:pdx %ci1 c:* %i
insbuf -buf sky130_fd_sc_hd__buf_4 A X w:pdx
opt_clean -purge
select -assert-count 1 w:pdx %ci1 t:sky130_fd_sc_hd__buf_4 %i

# final checks
select -assert-none t:\$*
select -assert-max 24 c:*
check -assert

# write netlist
file mkdir [file dirname $out]
tee -o [file join $repo build ctrl fm_ctrl.stat] stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out
puts "synth_ctrl.tcl: wrote $out"
