drc off
cellname rename (UNNAMED) menbias_buffer
units microns
snap internal

proc q {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
}

# vias with their metal
proc v12 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc v23 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
proc v34 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# wires
proc track {y x1 x2} { rect metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}] }
proc riser {x y1 y2} { rect metal3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2 }
proc spine {x y1 y2 {half 0.25}} { rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

# source or drain track up or down to a channel track, via2 at both ends
proc stub {x y1 y2} {
    riser $x [expr {min($y1, $y2) - 0.25}] [expr {max($y1, $y2) + 0.25}]
    v23 $x $y1
    v23 $x $y2
}

# gate strap up or down to a channel track in metal1
proc gate_exit {x ypad ytrack} {
    rect metal1 [expr {$x - 0.15}] [expr {min($ypad, $ytrack)}] [expr {$x + 0.15}] [expr {max($ypad, $ytrack)}]
    v12 $x $ytrack
}

# guard ring tie: viali on each ring's li, one metal1 strip out to the spine
proc tie {y names xend} {
    global dev
    foreach name $names {
        rect viali $dev($name,x0) [expr {$y - 0.085}] $dev($name,x1) [expr {$y + 0.085}]
    }
    set x2 [expr {$dev([lindex $names end],x1) + 0.06}]
    rect metal1 $xend [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}

# one ABBA row with a dummy at each end: halves n and p, each as two equal devices
proc abba {stem model w l nf x y flip dummy n_nets p_nets tie_x} {
    global dev
    set names [list XD${stem}_a XM${stem}_n_a XM${stem}_p_a XM${stem}_p_b XM${stem}_n_b XD${stem}_b]
    foreach name $names {
        switch -glob $name {
            XD* { mos $name $model $w $l 1 $x $y $flip $dummy $dummy $dummy }
            *_n_* { mos $name $model $w $l $nf $x $y $flip {*}$n_nets }
            *_p_* { mos $name $model $w $l $nf $x $y $flip {*}$p_nets }
        }
        set x $dev($name,x1)
    }
    tie $y $names $tie_x
}

proc label_port {name layer x1 y1 x2 y2 index} {
    box [q $x1] [q $y1] [q $x2] [q $y2]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make $index
}

# One MOSFET from the kit's generator. The ring on the tie side sits at ytie
# (bottom ring, or top ring when flip is set) and carries no gate pads; columns
# on a supply net run straight to it. The gate pads are strapped in metal1 and
# the other columns get a metal2 track each. Results go to the array dev.
proc mos {name model w l nf x0 ytie flip gate even odd} {
    global dev
    set pfet [string match *pfet* $model]
    set padgap [expr {$pfet ? 0.835 : 0.785}]
    set padoff [expr {$pfet ? 0.32 : 0.275}]
    set pitch [expr {$l + 0.29}]
    set hw [expr {$nf * $pitch / 2.0 + 0.57}]
    set cx [expr {$x0 + $hw}]
    set supply {VSS VDDA}

    if {$flip} {
        set dhi [expr {$ytie - 0.475}]
        set dlo [expr {$dhi - $w}]
        set pady [expr {$dlo - $padoff}]
        set rlo [expr {$dlo - $padgap}]
        set options {topc 0 botc 1}
    } else {
        set dlo [expr {$ytie + 0.475}]
        set dhi [expr {$dlo + $w}]
        set pady [expr {$dhi + $padoff}]
        set rlo $ytie
        set options {topc 1 botc 0}
    }
    box [q $x0] [q $rlo] [q $x0] [q $rlo]
    eval magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf $options

    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend cols [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    set first [lindex $cols 0]
    set last [lindex $cols end]

    # gate strap
    rect metal1 [expr {$first - 0.115}] [expr {$pady - 0.115}] [expr {$last + 0.115}] [expr {$pady + 0.115}]

    set mid [expr {($dlo + $dhi) / 2.0}]
    set dummy [expr {[lsearch $supply $gate] >= 0}]
    foreach parity {0 1} net [list $even $odd] ytrack [list [expr {$mid - $w / 4.0}] [expr {$mid + $w / 4.0}]] {
        if {[lsearch $supply $even] >= 0 || $dummy} { set ytrack $mid }
        set k 0
        set tracked 0
        foreach x $cols {
            if {$k % 2 == $parity} {
                if {$dummy || $net eq $gate} {
                    # column joined to the gate strap
                    rect metal1 [expr {$x - 0.115}] [expr {min($dhi, $pady)}] [expr {$x + 0.115}] [expr {max($dlo, $pady)}]
                }
                if {[lsearch $supply $net] >= 0} {
                    rect metal1 [expr {$x - 0.115}] [expr {min($ytie, $dlo)}] [expr {$x + 0.115}] [expr {max($ytie, $dhi)}]
                } elseif {!$dummy} {
                    rect metal1 [expr {$x - 0.13}] [expr {$ytrack - 0.16}] [expr {$x + 0.13}] [expr {$ytrack + 0.16}]
                    rect via1 [expr {$x - 0.13}] [expr {$ytrack - 0.13}] [expr {$x + 0.13}] [expr {$ytrack + 0.13}]
                    set tracked 1
                }
            }
            incr k
        }
        if {$tracked} {
            track $ytrack [expr {$x0 + 0.3}] [expr {$x0 + 2 * $hw - 0.3}]
            set dev($name,$net) $ytrack
        }
    }
    set dev($name,cx) $cx
    set dev($name,x0) $x0
    set dev($name,x1) [expr {$x0 + 2 * $hw}]
    set dev($name,pad) $pady
    set dev($name,col0) $first
    set dev($name,coln) $last
}

# left spines, supplies outermost
set x_tail -3.0
set x_sink -4.0
set x_onb -5.0
set x_vdda -6.5
set x_vss -8.0
set x_port -1.0
set x_vout 46.5

# channel tracks
set c12_sink 6.16
set c12_onb 7.16
set c12_tail 8.16
set c12_vout 9.16
set c23_tail 28.22
set c23_midn 29.22
set c23_midp 30.22
set c23_bias 31.22
set c34_vinn 42.28
set c34_vinp 43.28
set c45_mirror 56.34
set c45_first 57.34
set c56_mirror 66.45
set c56_first 67.45
set c56_tail 68.45
set c56_sink 69.45
set c56_swtail 70.45
set c56_swsink 71.45
set c67_pbias 82.56
set c67_onb 83.56
set c67_en 84.56
set c67_first 85.56
set c67_src 86.56
# en_b runs at the height of c67_src, left of where that track starts
set c67_enb 86.56
set c67_vout 87.56

# row 1: output sink and its bias
set y 0.0
mos XMclamp_tail nfet_01v8 0.42 0.15 1 0.0 $y 0 on_b VSS nbias_tail
mos XMclamp_sink nfet_01v8 0.42 0.15 1 2.18 $y 0 on_b VSS nbias_sink
mos XMdiode_sink nfet_01v8 4 2 1 4.36 $y 0 nbias_sink VSS nbias_sink
mos XMsink nfet_01v8 4 2 16 7.79 $y 0 nbias_sink VSS vout
tie $y {XMclamp_tail XMclamp_sink XMdiode_sink XMsink} [expr {$x_vss - 0.25}]

stub $dev(XMclamp_tail,coln) $dev(XMclamp_tail,nbias_tail) $c12_tail
stub $dev(XMclamp_sink,coln) $dev(XMclamp_sink,nbias_sink) $c12_sink
stub 43.5 $dev(XMsink,vout) $c12_vout
gate_exit $dev(XMclamp_tail,cx) $dev(XMclamp_tail,pad) $c12_onb
gate_exit $dev(XMclamp_sink,cx) $dev(XMclamp_sink,pad) $c12_onb
gate_exit $dev(XMdiode_sink,cx) $dev(XMdiode_sink,pad) $c12_sink
gate_exit $dev(XMsink,cx) $dev(XMsink,pad) $c12_sink

track $c12_sink [expr {$x_sink - 0.25}] [expr {$dev(XMsink,cx) + 0.3}]
track $c12_onb [expr {$x_onb - 0.25}] [expr {$dev(XMclamp_sink,cx) + 0.3}]
track $c12_tail [expr {$x_tail - 0.25}] [expr {$dev(XMclamp_tail,coln) + 0.3}]
track $c12_vout 43.2 [expr {$x_vout + 0.25}]

# row 2: tail, midpoint sinks and tail diode on nbias_tail, one finger each,
# common centroid about the diode with a dummy at each end
set y 10.06
set x -1.71
set row2 {}
foreach {name drain} {
    XDtail_a VSS
    XMtail_a tail
    XMmid_n_a mid_n
    XMmid_p_a mid_p
    XMdiode_tail nbias_tail
    XMmid_p_b mid_p
    XMmid_n_b mid_n
    XMtail_b tail
    XDtail_b VSS
} {
    set gate [expr {$drain eq "VSS" ? "VSS" : "nbias_tail"}]
    mos $name nfet_01v8 16 4 1 $x $y 0 $gate VSS $drain
    lappend row2 $name
    set x $dev($name,x1)
}
tie $y $row2 [expr {$x_vss - 0.25}]
set pad $dev(XMtail_a,pad)
rect metal1 [expr {$dev(XMtail_a,col0) - 0.115}] [expr {$pad - 0.115}] [expr {$dev(XMtail_b,coln) + 0.115}] [expr {$pad + 0.115}]

# stubs kept clear of the pair's risers above
stub 5.0 $dev(XMtail_a,tail) $c23_tail
stub 12.0 $dev(XMmid_n_a,mid_n) $c23_midn
stub 15.3 $dev(XMmid_p_a,mid_p) $c23_midp
stub 30.0 $dev(XMmid_p_b,mid_p) $c23_midp
stub 33.0 $dev(XMmid_n_b,mid_n) $c23_midn
stub 39.0 $dev(XMtail_b,tail) $c23_tail
gate_exit 6.5 $pad $c23_bias

# row 3: lower pair, ABBA with dummies
set y 32.12
set x 12.435
abba low nfet_01v8 8 2 1 $x $y 0 VSS {vinn tail mid_n} {vinp tail mid_p} [expr {$x_vss - 0.25}]

# row 4: upper pair, flipped so that its gates face row 3
set y 55.44
set x 13.775
abba up nfet_01v8_lvt 10 0.5 3 $x $y 1 VSS {vinn mid_n mirror} {vinp mid_p first} [expr {$x_vss - 0.25}]

# pair wiring: tail down, midpoints straight through both rows, gates joined
foreach half {n_a p_a p_b n_b} {
    set low XMlow_$half
    set up XMup_$half
    set side [string index $half 0]
    set cx $dev($low,cx)
    stub [expr {$cx - 1.0}] $dev($low,tail) $c23_tail
    set xm [expr {$cx + 1.0}]
    set ytop $dev($up,mid_$side)
    set ybot [expr {$side eq "n" ? $c23_midn : $c23_midp}]
    riser $xm [expr {$ybot - 0.25}] [expr {$ytop + 0.25}]
    v23 $xm $ybot
    v23 $xm $dev($low,mid_$side)
    v23 $xm $ytop
    set xlo [expr {min($cx, $dev($up,cx)) - 0.15}]
    set xhi [expr {max($cx, $dev($up,cx)) + 0.15}]
    rect metal1 $xlo $dev($low,pad) $xhi $dev($up,pad)
    set xg [expr {($xlo + $xhi) / 2.0}]
    v12 $xg [expr {$side eq "n" ? $c34_vinn : $c34_vinp}]
}
foreach half {n_a p_a p_b n_b} {
    set up XMup_$half
    set net [expr {[string index $half 0] eq "n" ? "mirror" : "first"}]
    set ytrack [expr {$net eq "mirror" ? $c45_mirror : $c45_first}]
    stub [expr {$dev($up,cx) - 1.0}] $dev($up,$net) $ytrack
}

track $c23_tail 4.75 39.25
track $c23_midn 11.75 33.25
track $c23_midp 15.05 [expr {44.5 + 0.25}]
track $c23_bias [expr {$x_tail - 0.25}] 6.8
track $c34_vinn $x_port 28.3
track $c34_vinp $x_port 24.8

# row 5: mirror load, interleaved with dummies
set y 58.24
set x 2.855
abba load pfet_01v8_lvt 6 3 2 $x $y 0 VDDA {mirror VDDA mirror} {mirror VDDA first} [expr {$x_vdda - 0.25}]
set pad $dev(XMload_n_a,pad)
rect metal1 [expr {$dev(XMload_n_a,col0) - 0.115}] [expr {$pad - 0.115}] [expr {$dev(XMload_n_b,coln) + 0.115}] [expr {$pad + 0.115}]
gate_exit 8.5 $pad $c56_mirror
foreach name {XMload_n_a XMload_p_a XMload_p_b XMload_n_b} xs {12.5 21.0 25.5 33.0} {
    if {[string match *_n_* $name]} {
        set ylo $c45_mirror
        set yhi $c56_mirror
        set net mirror
    } else {
        set ylo $c45_first
        set yhi $c56_first
        set net first
    }
    riser $xs [expr {$ylo - 0.25}] [expr {$yhi + 0.25}]
    v23 $xs $ylo
    v23 $xs $dev($name,$net)
    v23 $xs $yhi
}
track $c45_mirror 12.25 33.25
track $c45_first 19.72 25.75

# row 6: pull-ups, bias copies and their switches. Rings of unequal height
# are kept 0.6 um apart, since their tap contacts must not partly overlap.
set y 72.35
set x 6.605
set row6 {}
foreach {name model w l gate source drain} {
    XMclamp_mirror pfet_01v8 0.42 0.15 en VDDA mirror
    XMpull_n pfet_01v8_lvt 5 4 pbias VDDA mirror
    XMsw_tail pfet_01v8 2 0.15 on_b VDDA sw_tail
    XMcopy_tail pfet_01v8_lvt 8 4 pbias sw_tail nbias_tail
    XMcopy_sink pfet_01v8_lvt 8 4 pbias sw_sink nbias_sink
    XMsw_sink pfet_01v8 2 0.15 on_b VDDA sw_sink
    XMpull_p pfet_01v8_lvt 5 4 pbias VDDA first
    XMclamp_first pfet_01v8 0.42 0.15 en VDDA first
} {
    mos $name $model $w $l 1 $x $y 0 $gate $source $drain
    lappend row6 $name
    set x [expr {$dev($name,x1) + 0.6}]
}
tie $y $row6 [expr {$x_vdda - 0.25}]

# one well over the row; the gaps alone would break the 1.27 um well spacing
rect nwell [expr {$dev(XMclamp_mirror,x0) - 0.265}] [expr {$y - 0.265}] [expr {$dev(XMclamp_first,x1) + 0.265}] [expr {$y + 9.31 + 0.265}]

stub $dev(XMclamp_mirror,coln) $dev(XMclamp_mirror,mirror) $c56_mirror
stub [expr {$dev(XMpull_n,cx) + 2.0}] $dev(XMpull_n,mirror) $c56_mirror
stub $dev(XMsw_tail,coln) $dev(XMsw_tail,sw_tail) $c56_swtail
stub [expr {$dev(XMcopy_tail,cx) - 1.0}] $dev(XMcopy_tail,sw_tail) $c56_swtail
stub [expr {$dev(XMcopy_tail,cx) + 1.0}] $dev(XMcopy_tail,nbias_tail) $c56_tail
stub [expr {$dev(XMcopy_sink,cx) - 1.0}] $dev(XMcopy_sink,sw_sink) $c56_swsink
stub [expr {$dev(XMcopy_sink,cx) + 1.0}] $dev(XMcopy_sink,nbias_sink) $c56_sink
stub $dev(XMsw_sink,coln) $dev(XMsw_sink,sw_sink) $c56_swsink
stub $dev(XMclamp_first,coln) $dev(XMclamp_first,first) $c56_first
set x [expr {$dev(XMpull_p,cx) + 1.0}]
riser $x [expr {$c56_first - 0.25}] [expr {$c67_first + 0.25}]
v23 $x $c56_first
v23 $x $dev(XMpull_p,first)
v23 $x $c67_first
foreach name {XMpull_n XMcopy_tail XMcopy_sink XMpull_p} {
    gate_exit $dev($name,cx) $dev($name,pad) $c67_pbias
}
foreach name {XMsw_tail XMsw_sink} {
    gate_exit $dev($name,cx) $dev($name,pad) $c67_onb
}
foreach name {XMclamp_mirror XMclamp_first} {
    gate_exit $dev($name,cx) $dev($name,pad) $c67_en
}

track $c56_mirror [expr {$dev(XMclamp_mirror,coln) - 0.3}] [expr {$dev(XMpull_n,cx) + 2.3}]
track $c56_first 20.75 [expr {$dev(XMclamp_first,coln) + 0.3}]
track $c56_tail [expr {$x_tail - 0.25}] [expr {$dev(XMcopy_tail,cx) + 1.3}]
track $c56_sink [expr {$x_sink - 0.25}] [expr {$dev(XMcopy_sink,cx) + 1.3}]
track $c56_swtail [expr {$dev(XMsw_tail,coln) - 0.3}] [expr {$dev(XMcopy_tail,cx) - 0.7}]
track $c56_swsink [expr {$dev(XMcopy_sink,cx) - 1.3}] [expr {$dev(XMsw_sink,coln) + 0.3}]

# row 7: output stage, flipped so that its gates face row 6. Msw_out is drawn
# as eight single fingers, because the generator alternates the gate contacts
# of a multi-finger device this short between top and bottom.
set y 94.77
set x 21.42
set row7 {}
for {set k 0} {$k < 8} {incr k} {
    mos XMsw_out_$k pfet_01v8 5 0.25 1 $x $y 1 en_b VDDA out_src
    lappend row7 XMsw_out_$k
    set x $dev(XMsw_out_$k,x1)
}
set pad $dev(XMsw_out_0,pad)
rect metal1 [expr {$dev(XMsw_out_0,col0) - 0.115}] [expr {$pad - 0.115}] [expr {$dev(XMsw_out_7,coln) + 0.115}] [expr {$pad + 0.115}]
track $dev(XMsw_out_0,out_src) [expr {$dev(XMsw_out_0,x0) + 0.3}] [expr {$dev(XMsw_out_7,x1) - 0.3}]
mos XMout pfet_01v8_lvt 5 0.6 8 [expr {$x + 0.6}] $y 1 first out_src vout
lappend row7 XMout
tie $y $row7 [expr {$x_vdda - 0.25}]
rect nwell [expr {$dev(XMsw_out_0,x0) - 0.265}] [expr {$y - 6.31 - 0.265}] [expr {$dev(XMout,x1) + 0.265}] [expr {$y + 0.265}]

stub 34.35 $dev(XMsw_out_7,out_src) $c67_src
stub 36.5 $dev(XMout,out_src) $c67_src
stub 42.5 $dev(XMout,vout) $c67_vout
gate_exit 22.5 $dev(XMsw_out_0,pad) $c67_enb
gate_exit 38.5 $dev(XMout,pad) $c67_first

track $c67_pbias $x_port [expr {$dev(XMpull_p,cx) + 0.3}]
track $c67_onb [expr {$x_onb - 0.25}] [expr {$dev(XMsw_sink,cx) + 0.3}]
track $c67_enb $x_port 22.8
track $c67_en $x_port [expr {$dev(XMclamp_first,cx) + 0.3}]
track $c67_first [expr {$dev(XMpull_p,cx) + 0.75}] 38.8
track $c67_src 34.1 36.75
track $c67_vout 42.25 [expr {$x_vout + 0.25}]

# spines
spine $x_tail [expr {$c12_tail - 0.25}] [expr {$c56_tail + 0.25}]
foreach y [list $c12_tail $c23_bias $c56_tail] { v23 $x_tail $y }
spine $x_sink [expr {$c12_sink - 0.25}] [expr {$c56_sink + 0.25}]
foreach y [list $c12_sink $c56_sink] { v23 $x_sink $y }
spine $x_onb [expr {$c12_onb - 0.25}] [expr {$c67_onb + 0.25}]
foreach y [list $c12_onb $c67_onb] { v23 $x_onb $y }
spine $x_vout [expr {$c12_vout - 0.25}] [expr {$c67_vout + 0.25}]
foreach y [list $c12_vout $c67_vout] { v23 $x_vout $y }

# supplies: ring ties down to the spines
spine $x_vss -3.5 55.44 0.5
foreach y {0.0 10.06 32.12 55.44} {
    v12 $x_vss $y
    v23 $x_vss $y
}
spine $x_vdda 58.24 94.77 0.5
foreach y {58.24 72.35 94.77} {
    v12 $x_vdda $y
    v23 $x_vdda $y
}

# compensation capacitor: four 20 x 20 units, bottom plates on the vout spine
set ccx [expr {$x_vout + 0.25 + 22.46}]
set ccy [expr {51.5 + 21.6}]
box [q [expr {$ccx + 0.6}]] [q [expr {$ccy + 0.6}]] [q [expr {$ccx + 0.6}]] [q [expr {$ccy + 0.6}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCc w 20 l 20 nx 2 ny 2
rect metal3 [expr {$ccx - 0.6}] [expr {$ccy - 21.0}] [expr {$ccx + 0.6}] [expr {$ccy + 21.0}]

# mid_p up to metal4 and along under the array to the top plates
v23 44.5 $c23_midp
v34 44.5 $c23_midp
set ystrap [expr {$ccy - 21.6 - 0.8}]
rect metal4 44.25 $c23_midp 44.75 [expr {$ystrap + 0.3}]
rect metal4 44.25 [expr {$ystrap - 0.3}] [expr {$ccx + 11.06}] [expr {$ystrap + 0.3}]
foreach dx {-12.52 10.54} {
    rect metal4 [expr {$ccx + $dx}] [expr {$ystrap - 0.3}] [expr {$ccx + $dx + 0.52}] [expr {$ccy - 21.6}]
}

# snubber capacitor: four 20 x 20 units, bottom plates on VSS
set csx [expr {$x_vout + 2.0 + 22.46}]
set csy [expr {-2.0 + 21.6}]
box [q [expr {$csx + 0.6}]] [q [expr {$csy + 0.6}]] [q [expr {$csx + 0.6}]] [q [expr {$csy + 0.6}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCsnub w 20 l 20 nx 2 ny 2
rect metal3 [expr {$csx - 0.6}] [expr {$csy - 21.0}] [expr {$csx + 0.6}] [expr {$csy + 21.0}]
rect metal3 [expr {$x_vss - 0.5}] -3.5 [expr {$csx - 10.5}] -2.9
rect metal3 [expr {$csx - 12.5}] -3.5 [expr {$csx - 10.5}] [expr {$csy - 20.0}]
set ysnub [expr {$csy + 21.6 + 0.8}]
rect metal4 [expr {$x_vout + 2.49}] [expr {$ysnub - 0.3}] [expr {$csx + 11.06}] [expr {$ysnub + 0.3}]
foreach dx {-12.52 10.54} {
    rect metal4 [expr {$csx + $dx}] [expr {$csy + 21.6}] [expr {$csx + $dx + 0.52}] [expr {$ysnub + 0.3}]
}

# snubber resistor between the arrays
set rx [expr {$x_vout + 2.0}]
set ry 43.5
box $rx $ry $rx $ry
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRsnub l 0.51
set rcx [expr {$rx + 0.74}]
set rcy [expr {$ry + 2.9}]
v12 $rcx [expr {$rcy + 1.5}]
v23 $rcx [expr {$rcy + 1.5}]
rect metal3 [expr {$x_vout - 0.25}] [expr {$rcy + 1.25}] [expr {$rcx + 0.25}] [expr {$rcy + 1.75}]
v12 $rcx [expr {$rcy - 1.5}]
v23 $rcx [expr {$rcy - 1.5}]
v34 $rcx [expr {$rcy - 1.5}]
rect metal4 [expr {$rcx - 0.25}] [expr {$ysnub - 0.3}] [expr {$rcx + 0.25}] [expr {$rcy - 1.5}]
rect viali [expr {$rcx - 0.3}] [expr {$ry - 0.085}] [expr {$rcx + 0.3}] [expr {$ry + 0.085}]
rect metal1 [expr {$rcx - 0.36}] [expr {$ry - 0.145}] [expr {$rcx + 0.36}] [expr {$ry + 0.145}]
v12 $rcx $ry
v23 $rcx $ry
rect metal3 [expr {$rcx - 0.25}] [expr {$csy + 21.0 - 0.5}] [expr {$rcx + 0.25}] $ry

# ports, in the schematic's order
label_port VDDA metal3 [expr {$x_vdda - 0.5}] 93.0 [expr {$x_vdda + 0.5}] 94.0 1
label_port VSS metal3 [expr {$x_vss - 0.5}] -2.0 [expr {$x_vss + 0.5}] -1.0 2
label_port pbias metal2 $x_port [expr {$c67_pbias - 0.25}] [expr {$x_port + 0.5}] [expr {$c67_pbias + 0.25}] 3
label_port on_b metal3 [expr {$x_onb - 0.25}] 20.0 [expr {$x_onb + 0.25}] 21.0 4
label_port en metal2 $x_port [expr {$c67_en - 0.25}] [expr {$x_port + 0.5}] [expr {$c67_en + 0.25}] 5
label_port en_b metal2 $x_port [expr {$c67_enb - 0.25}] [expr {$x_port + 0.5}] [expr {$c67_enb + 0.25}] 6
label_port vinp metal2 $x_port [expr {$c34_vinp - 0.25}] [expr {$x_port + 0.5}] [expr {$c34_vinp + 0.25}] 7
label_port vinn metal2 $x_port [expr {$c34_vinn - 0.25}] [expr {$x_port + 0.5}] [expr {$c34_vinn + 0.25}] 8
label_port vout metal3 [expr {$x_vout - 0.25}] 40.0 [expr {$x_vout + 0.25}] 41.0 9

select top cell
file mkdir build/gds
gds write build/gds/menbias_buffer.gds

# Magic's full rules, on request; they run after the GDS is written, because
# the full DRC style drops the resistor implant from a later GDS output
if {[info exists env(LAYOUT_DRC)]} {
    drc style drc(full)
    drc on
    drc check
    drc catchup
    puts "DRC [drc listall why]"
}
quit -noprompt
