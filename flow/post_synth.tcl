# wck_root: the word clock's own gate after the divider
# It takes every register clock pin off the net of slot[1] and leaves the divider's own
# feedback and the wck port on that net. It is an AND gate with both inputs on slot[1]
# rather than a buffer, because the tree builder skips a net that a buffer already drives.
# dont_touch keeps it through resizing, because the SDC names it.
set block [ord::get_db_block]
set divider_net [$block findNet wck]
if {$divider_net eq "NULL"} {
    error "post_synth: no net wck"
}

set register_clocks {}
foreach pin [all_registers -clock_pins] {
    set iterm [sta::sta_to_db_pin $pin]
    if {$iterm ne "NULL"} {
        dict set register_clocks [$iterm getId] 1
    }
}
set clock_pins {}
foreach iterm [$divider_net getITerms] {
    if {[dict exists $register_clocks [$iterm getId]]} {
        lappend clock_pins $iterm
    }
}
if {![llength $clock_pins]} {
    error "post_synth: no register clock pin on wck"
}

set master [[ord::get_db] findMaster AND2x6_ASAP7_75t_R]
set root [odb::dbInst_create $block $master wck_root]
set tree [odb::dbNet_create $block wck_tree]
foreach iterm $clock_pins {
    $iterm disconnect
    $iterm connect $tree
}
[$root findITerm A] connect $divider_net
[$root findITerm B] connect $divider_net
[$root findITerm Y] connect $tree
set_dont_touch [get_cells wck_root]
puts "post_synth: wck_root drives [llength $clock_pins] register clock pins"

# constraints again, now with wck
source $::env(RX_CTRL_SDC)
