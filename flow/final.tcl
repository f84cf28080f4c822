proc fail {message} {
    puts "error: $message"
    exit 1
}

read_db $::env(FINAL_ODB)
set block [ord::get_db_block]

proc net_pins {net} {
    set pins {}
    foreach iterm [$net getITerms] {
        lappend pins "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]"
    }
    foreach bterm [$net getBTerms] {
        lappend pins [$bterm getName]
    }
    return [lsort $pins]
}

# clock gate
set gate [$block findInst clock_gate]
if {$gate == "NULL"} {
    fail "no instance clock_gate"
}
set gate_master [[$gate getMaster] getName]
if {$gate_master != "sky130_fd_sc_hd__and2b_1"} {
    fail "clock_gate is $gate_master, not sky130_fd_sc_hd__and2b_1"
}

set clk_net [$block findNet clk]
if {$clk_net == "NULL"} {
    fail "no net clk"
}
set clk_pins [net_pins $clk_net]
if {$clk_pins != [list clk clock_gate/B]} {
    fail "net clk connects $clk_pins, not only the port and clock_gate/B"
}
puts "clk net: $clk_pins"

set pd_port [$block findBTerm pd]
if {$pd_port == "NULL" || [$pd_port getNet] == "NULL"} {
    fail "no port pd on a net"
}
set pd_net [$pd_port getNet]
set gate_enable [[$gate findITerm A_N] getNet]
if {$gate_enable == "NULL" || [$gate_enable getId] != [$pd_net getId]} {
    fail "clock_gate/A_N is not on the net of port pd"
}
puts "pd net: [$pd_net getName] reaches clock_gate/A_N"

# output cells
foreach {name master pin port} {
    ready_gate sky130_fd_sc_hd__and2_2 X ready
    ready_gate sky130_fd_sc_hd__and2_2 B ref_ok
    stup_rel_driver sky130_fd_sc_hd__buf_2 X stup_rel
    buf_en_driver sky130_fd_sc_hd__buf_2 X buf_en
} {
    set inst [$block findInst $name]
    if {$inst == "NULL" || [[$inst getMaster] getName] != $master} {
        fail "no $master $name"
    }
    set net [[$inst findITerm $pin] getNet]
    set bterm [$block findBTerm $port]
    if {$net == "NULL" || $bterm == "NULL" || [$bterm getNet] == "NULL"
        || [[$bterm getNet] getId] != [$net getId]} {
        fail "$name/$pin is not on the net of port $port"
    }
    puts "$port net: [$net getName] reaches $name/$pin"
}

# cells
set counts [dict create]
foreach inst [$block getInsts] {
    dict incr counts [[$inst getMaster] getName]
}
foreach master [lsort [dict keys $counts]] {
    puts "cell: $master [dict get $counts $master]"
}

# unrouted nets
# A net is unrouted when it joins two or more pins and has no wire at all.
set unrouted 0
foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] == "NULL"} {
        puts "unrouted: [$net getName]"
        incr unrouted
    }
}
puts "unrouted_nets = $unrouted"

write_cdl -masters $::env(CDL_MASTERS) $::env(CDL_OUT)
