# the LEF of the macro, written by Magic from the GDS named by $env(GDS) into $env(LEF)

# port, class, use, in the order of the subcircuit
set ports {
    vdd bidirectional power
    vss bidirectional ground
    outa bidirectional analog
    outb bidirectional analog
    trim0 input signal
    trim1 input signal
    trim2 input signal
    trim3 input signal
    trim4 input signal
    trim5 input signal
}

proc fail {message} {
    puts stderr "lef.tcl: $message"
    exit 1
}

proc write_lef {gds lef ports} {
    # read the top cell
    if {![file readable $gds]} {fail "missing $gds"}
    gds read $gds
    if {[lsearch -exact [cellname list allcells] nutrex] < 0} {fail "$gds has no cell nutrex"}
    load nutrex
    select top cell

    # the top's ports are the labels on its pin shapes
    set found {}
    for {set index [port first]} {$index >= 0 && $index <= [port last]} {incr index} {
        set name [port $index name]
        if {$name ne ""} {lappend found $name}
    }
    set wanted {}
    foreach {name class use} $ports {lappend wanted $name}
    if {[lsort $found] ne [lsort $wanted]} {fail "nutrex has ports {$found}, not {$wanted}"}

    # number, class and use of each port
    set number 0
    foreach {name class use} $ports {
        port $name index [incr number]
        port $name class $class
        port $name use $use
    }

    # obstructions over all inner metal
    file mkdir [file dirname $lef]
    file delete $lef
    lef write $lef -hide
    if {![file exists $lef]} {fail "Magic wrote no $lef"}
}

# Magic prints a failed command's error and still exits with 0, so the steps run under catch
if {[catch {write_lef $env(GDS) $env(LEF) $ports} message]} {fail $message}
exit 0
