# Comparator slice layout

set out_dir [pwd]
set unit_um 4.70
set pair_nf 4

# Capacitor arrays

# Snap to the 5 nm grid
proc arr_g {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc arr_rect {layer x1 y1 x2 y2} {
    box values [arr_g $x1]um [arr_g $y1]um [arr_g $x2]um [arr_g $y2]um
    paint $layer
}

# Square cut centred on x y, with its lower and upper pads
proc arr_cut {x y cut half lower lower_half upper upper_half} {
    arr_rect $lower [expr {$x - $lower_half}] [expr {$y - $lower_half}] \
        [expr {$x + $lower_half}] [expr {$y + $lower_half}]
    arr_rect $upper [expr {$x - $upper_half}] [expr {$y - $upper_half}] \
        [expr {$x + $upper_half}] [expr {$y + $upper_half}]
    arr_rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc arr_mcon {x y} {
    arr_rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    arr_rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    arr_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc arr_via1 {x y} {arr_cut $x $y via1 0.13 m1 0.19 m2 0.19}
proc arr_via2 {x y} {arr_cut $x $y via2 0.14 m2 0.185 m3 0.185}
proc arr_via3 {x y} {arr_cut $x $y via3 0.16 m3 0.19 m4 0.19}

# Vertical and horizontal wires of a given width
proc arr_vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    arr_rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}
proc arr_hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    arr_rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

# Place a cell so that its bounding box starts at x y (um)
proc arr_place {def orient x y} {
    box values [arr_g $x]um [arr_g $y]um [arr_g $x]um [arr_g $y]um
    if {$orient eq ""} {set inst [getcell $def]} else {set inst [getcell $def $orient]}
    select cell $inst
    set b [box values]
    set dx [arr_g [expr {$x - [lindex $b 0] / 200.0}]]
    set dy [arr_g [expr {$y - [lindex $b 1] / 200.0}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
    return $inst
}

# Make a generated device once, then copy it
proc arr_def {key device args} {
    global arr_defs
    if {![info exists arr_defs($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$device arr_seed {*}$args
        select cell arr_seed
        set arr_defs($key) [instance list celldef]
        delete
        select clear
    }
    return $arr_defs($key)
}

# MIM unit with its capm lower-left at x y; rotated so the plate contact hangs below
proc arr_unit {size x y} {
    set def [arr_def mim$size sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    arr_place $def 90 [expr {$x - 0.2}] [expr {$y - 1.66}]
}

# Transistor with its gate at x and diffusion bottom at y
proc arr_fet {type w x y} {
    if {$type eq "n"} {
        set def [arr_def n$w sky130_fd_pr__nfet_01v8 w $w l 0.15 nf 1 guard 0 topc 1 botc 0 \
            full_metal 0 viasrc 0 viadrn 0 viagate 0]
        arr_place $def "" [expr {$x - 0.365}] [expr {$y - 0.13}]
    } else {
        set def [arr_def p$w sky130_fd_pr__pfet_01v8 w $w l 0.15 nf 1 guard 0 topc 0 botc 1 \
            full_metal 0 viasrc 0 viadrn 0 viagate 0]
        arr_place $def "" [expr {$x - 0.545}] [expr {$y - 0.5}]
    }
}

# Local interconnect stub from a terminal to a metal1 track, with its contact
proc arr_stub {x y_from y_track} {
    if {$y_track < $y_from} {
        arr_vwire li $x [expr {$y_track - 0.085}] $y_from 0.17
    } else {
        arr_vwire li $x $y_from [expr {$y_track + 0.085}] 0.17
    }
    arr_mcon $x $y_track
    global arr_stubs
    lappend arr_stubs $x $y_track
}

# Tap contact positions along a row, clear of the stub contacts already on it
proc arr_tap_spots {y x_start x_end} {
    global arr_stubs
    set spots {}
    for {set x $x_start} {$x < $x_end} {set x [expr {$x + 0.6}]} {
        set clear 1
        foreach {xs ys} $arr_stubs {
            if {abs($ys - $y) < 0.01 && abs($xs - $x - 0.3) < 0.4} {set clear 0}
        }
        if {$clear} {lappend spots $x}
    }
    return $spots
}

# Metal2 pin touching the right edge
proc arr_pin {name index x1 x2 y height} {
    arr_hwire m2 $y $x1 $x2 $height
    set h [expr {$height / 2.0}]
    box values [arr_g $x1]um [arr_g [expr {$y - $h}]]um [arr_g $x2]um [arr_g [expr {$y + $h}]]um
    label $name c metal2
    port make $index
    return [list $name [arr_g $y]]
}

# Open an empty cell
proc arr_open {name} {
    global out_dir
    file mkdir $out_dir
    cd $out_dir
    file delete -force $name.mag
    global arr_stubs
    set arr_stubs {}
    load $name
    box values 0 0 0 0
}

# Save the cell and its generated devices, report the bounding box
proc arr_close {name} {
    global arr_geo
    select top cell
    property FIXED_BBOX "0 0 [expr {round($arr_geo(edge) * 100)}] [expr {round($arr_geo(top) * 100)}]"
    select clear
    writeall force
    puts [format "%s: bounding box 0 0 %.3f %.3f um" $name $arr_geo(edge) $arr_geo(top)]
}

# Unit map, top row first: A-D are the up groups 8-4-2-1 (PU3..PU0), a-d the down groups
set arr_map {
    {A a b a A}
    {a B C B a}
    {A c D b A}
    {A b d c A}
    {a B C B a}
    {A a b a A}
}
set arr_letters {A B C D a b c d}

# Geometry shared by both cells: slices, pins column, array grid
proc arr_layout {slices z0_tracks driver_top_offset} {
    global arr_geo unit_um
    set u $unit_um
    set arr_geo(u) $u
    set arr_geo(px) [expr {$u + 1.56}]
    set arr_geo(py) [expr {$u + 3.02}]
    set arr_geo(yn) [expr {0.5 + 2.95 + 1.5 * ($z0_tracks - 1)}]
    set yn $arr_geo(yn)
    foreach {name offset} {z1a -0.45 z1b -0.95 z1c -1.45 z1d -1.95 za 2.62 zb 3.12 zc 3.62} {
        set arr_geo($name) [expr {$yn + $offset}]
    }
    for {set t 0} {$t < $z0_tracks} {incr t} {
        set arr_geo(z0,$t) [expr {$yn - 2.95 - 1.5 * $t}]
    }
    set arr_geo(yp) [expr {$yn + 3.8}]
    set arr_geo(z3a) [expr {$arr_geo(yp) + 1.29}]
    set arr_geo(z3b) [expr {$arr_geo(yp) + 1.79}]
    for {set k 0} {$k < $slices} {incr k} {
        set arr_geo(xs,$k) [expr {1.0 + 4.4 * $k}]
        set arr_geo(xp,$k) [expr {$arr_geo(xs,$k) + 1.1}]
    }
    set arr_geo(xr) [expr {1.0 + 4.4 * $slices + 0.6}]
    set arr_geo(yb0) [expr {$yn + $driver_top_offset + 0.8}]
    set arr_geo(cy0) [expr {$arr_geo(yb0) + 0.6 * 7 + 1.0 + 1.66}]
    for {set i 0} {$i < 7} {incr i} {set arr_geo(cx,$i) [expr {0.2 + $i * $arr_geo(px)}]}
    for {set j 0} {$j < 8} {incr j} {set arr_geo(cy,$j) [expr {$arr_geo(cy0) + $j * $arr_geo(py)}]}
    set arr_geo(xt) [arr_g [expr {$arr_geo(cx,6) + $u + 1.34 + 0.25}]]
    set arr_geo(xv) [expr {$arr_geo(xt) - 0.8}]
    set arr_geo(xpv) [expr {$arr_geo(xt) + 0.75}]
    set arr_geo(edge) [arr_g [expr {$arr_geo(xt) + 1.7}]]
    set arr_geo(top) [expr {$arr_geo(cy,7) + $u + 0.2}]
    set arr_geo(yt) [expr {$arr_geo(cy,3) + $u + 0.6}]
    set arr_geo(yv) [expr {$arr_geo(yt) - 1.8}]
}

# One driver slice: two legs on the plate node, and for the auxiliary array the select inverter
proc arr_slice {k w gate_high gate_low with_inverter} {
    global arr_geo
    set xs $arr_geo(xs,$k)
    set yn $arr_geo(yn)
    set xh [expr {$xs + 0.6}]
    set xl [expr {$xs + 1.6}]
    set xn [expr {$xs + 2.6}]

    # Place the legs
    arr_fet n $w $xh $yn
    arr_fet n $w $xl $yn
    set gate_top [expr {$yn + $w + 0.2}]

    # Connect the plate node and run it up to its bus
    arr_stub [expr {$xh + 0.22}] $yn $arr_geo(z1a)
    arr_stub [expr {$xl - 0.22}] $yn $arr_geo(z1a)
    arr_hwire m1 $arr_geo(z1a) [expr {$xh + 0.075}] [expr {$xl - 0.075}] 0.32
    arr_via1 $arr_geo(xp,$k) $arr_geo(z1a)
    arr_vwire m2 $arr_geo(xp,$k) $arr_geo(z1a) $arr_geo(bus,$k) 0.32
    arr_via1 $arr_geo(xp,$k) $arr_geo(bus,$k)

    # Tie the outer leg terminals
    arr_stub [expr {$xh - 0.22}] $yn [expr {$with_inverter ? $arr_geo(z1c) : $arr_geo(z1d)}]
    arr_stub [expr {$xl + 0.22}] $yn $arr_geo(z1d)

    # Gates to their tracks: za and zb
    foreach x [list $xh $xl] track [list $gate_high $gate_low] {
        arr_stub $x $gate_top $arr_geo($track)
    }
    if {!$with_inverter} {return}

    # Select inverter
    arr_fet n 0.42 $xn $yn
    arr_fet p 0.84 $xn $arr_geo(yp)
    arr_stub $xn [expr {$yn + 0.62}] $arr_geo(zb)
    arr_stub $xn [expr {$arr_geo(yp) - 0.25}] $arr_geo(zb)
    arr_stub [expr {$xn - 0.22}] $yn $arr_geo(z1d)
    arr_stub [expr {$xn + 0.22}] $yn $arr_geo(z1b)
    arr_stub [expr {$xn - 0.22}] [expr {$arr_geo(yp) + 0.84}] $arr_geo(z3b)
    arr_stub [expr {$xn + 0.22}] [expr {$arr_geo(yp) + 0.84}] $arr_geo(z3a)

    # Complement: inverter drains to the gate on track za
    set xj [expr {$xs + 3.3}]
    arr_hwire m1 $arr_geo(z1b) [expr {$xn + 0.075}] [expr {$xj + 0.16}] 0.32
    arr_hwire m1 $arr_geo(z3a) [expr {$xn + 0.075}] [expr {$xj + 0.16}] 0.32
    set x_first [expr {$gate_high eq "za" ? $xh : $xl}]
    arr_hwire m1 $arr_geo(za) [expr {$x_first - 0.145}] [expr {$xj + 0.16}] 0.32
    foreach y [list $arr_geo(z1b) $arr_geo(za) $arr_geo(z3a)] {arr_via1 $xj $y}
    arr_vwire m2 $xj $arr_geo(z1b) $arr_geo(z3a) 0.32

    # Select input: track zb down to its pin track
    set xi [expr {$xs + 3.9}]
    set x_first [expr {$gate_high eq "zb" ? $xh : $xl}]
    arr_hwire m1 $arr_geo(zb) [expr {$x_first - 0.145}] [expr {$xi + 0.16}] 0.32
    arr_via1 $xi $arr_geo(zb)
    arr_via1 $xi $arr_geo(z0,$k)
    arr_vwire m2 $xi $arr_geo(zb) $arr_geo(z0,$k) 0.32
    arr_hwire m1 $arr_geo(z0,$k) [expr {$xi - 0.16}] [expr {$arr_geo(xpv) + 0.16}] 0.32
}

# Reset switch from the array node to VCM; gate and VCM drop to their pin tracks
proc arr_reset {rst_track vcm_track} {
    global arr_geo
    set x $arr_geo(xr)
    set yn $arr_geo(yn)
    set xt $arr_geo(xt)
    set xpv $arr_geo(xpv)
    arr_fet n 1 $x $yn

    # Array node to the top-plate riser
    arr_stub [expr {$x + 0.22}] $yn $arr_geo(z1b)
    arr_hwire m1 $arr_geo(z1b) [expr {$x + 0.075}] [expr {$xt - 0.34}] 0.32
    arr_via1 [expr {$xt - 0.5}] $arr_geo(z1b)
    arr_hwire m2 $arr_geo(z1b) [expr {$xt - 0.5}] $xt 0.37
    arr_via2 $xt $arr_geo(z1b)

    # VCM and gate
    set xc [expr {$x + 1.4}]
    arr_stub [expr {$x - 0.22}] $yn $arr_geo(z1a)
    arr_hwire m1 $arr_geo(z1a) [expr {$x - 0.365}] [expr {$xc + 0.16}] 0.32
    set xg [expr {$x + 0.8}]
    arr_stub $x [expr {$yn + 1.2}] $arr_geo(zc)
    arr_hwire m1 $arr_geo(zc) [expr {$x - 0.145}] [expr {$xg + 0.16}] 0.32
    foreach xd [list $xc $xg] y [list $arr_geo(z1a) $arr_geo(zc)] t [list $vcm_track $rst_track] {
        arr_via1 $xd $y
        arr_via1 $xd $arr_geo(z0,$t)
        arr_vwire m2 $xd $y $arr_geo(z0,$t) 0.32
        arr_hwire m1 $arr_geo(z0,$t) [expr {$xd - 0.16}] [expr {$xpv + 0.16}] 0.32
    }
}

# Substrate tap row under the VSS track, and the VSS column up to the dummy ring
proc arr_ground {x_end} {
    global arr_geo
    set y $arr_geo(z1d)
    arr_rect psd 0.3 [expr {$y - 0.2}] $x_end [expr {$y + 0.2}]
    arr_hwire li $y 0.3 $x_end 0.17
    arr_hwire m1 $y 0.3 $x_end 0.32
    foreach x [arr_tap_spots $y 0.6 [expr {$x_end - 0.3}]] {
        arr_rect psc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        arr_mcon [expr {$x + 0.3}] $y
    }
    arr_via1 0.5 $y
    set y_ring [expr {$arr_geo(cy,0) - 0.24}]
    arr_vwire m2 0.5 $y $y_ring 0.37
    arr_via2 0.5 $y_ring
}

# Buses, bottom-plate tracks, MIM units, top-plate wiring and the dummy ring
proc arr_array {small_unit} {
    global arr_geo arr_map arr_letters
    set u $arr_geo(u)

    # Choose a metal2 track per group under each column, clear of the slice risers
    set risers [list 0.5]
    foreach k {0 1 2 3 4 5 6 7} {lappend risers $arr_geo(xp,$k)}
    set tracks {}
    for {set c 0} {$c < 5} {incr c} {
        set i [expr {$c + 1}]
        set used $risers
        set x [expr {$arr_geo(cx,$i) + 0.35}]
        foreach row $arr_map {
            set net [lsearch $arr_letters [lindex $row $c]]
            if {[dict exists $tracks $c,$net]} {continue}
            while {1} {
                set clear 1
                foreach other $used {if {abs($x - $other) < 0.75} {set clear 0}}
                if {$clear} {break}
                set x [expr {$x + 0.05}]
            }
            if {$x > $arr_geo(cx,$i) + $u - 0.3} {error "column $c has no room for its tracks"}
            dict set tracks $c,$net $x
            lappend used $x
        }
    }

    # Place the units and drop each bottom plate to its track
    set reach {}
    for {set j 0} {$j < 8} {incr j} {
        for {set i 0} {$i < 7} {incr i} {
            set x $arr_geo(cx,$i)
            set y $arr_geo(cy,$j)
            if {$i == 0 || $i == 6 || $j == 0 || $j == 7} {
                if {$small_unit > 0 && $i == 3 && $j == 0} {
                    set shift [expr {($u - $small_unit) / 2.0}]
                    arr_unit $small_unit [expr {$x + $shift}] [expr {$y + $shift}]
                    continue
                }
                # Dummy: short the top plate to its own bottom-plate contact
                arr_unit $u $x $y
                arr_rect m4 [expr {$x + 1.5}] [expr {$y - 1.3}] [expr {$x + $u - 1.5}] [expr {$y + 0.5}]
                continue
            }
            arr_unit $u $x $y
            set c [expr {$i - 1}]
            set net [lsearch $arr_letters [lindex $arr_map [expr {6 - $j}] $c]]
            set xt [dict get $tracks $c,$net]
            arr_via2 $xt [expr {$y - 0.24}]
            set key $c,$net
            if {![dict exists $reach $key] || [dict get $reach $key] < $y} {dict set reach $key $y}
        }
    }

    # Tracks down to the buses
    dict for {key xt} $tracks {
        lassign [split $key ,] c net
        set y_top [expr {[dict get $reach $key] - 0.24 + 0.185}]
        arr_vwire m2 $xt $arr_geo(bus,$net) $y_top 0.37
        arr_via1 $xt $arr_geo(bus,$net)
        lappend bus_x($net) $xt
    }
    foreach net {0 1 2 3 4 5 6 7} {
        lappend bus_x($net) $arr_geo(xp,$net)
        set xs [lsort -real $bus_x($net)]
        arr_hwire m1 $arr_geo(bus,$net) [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] 0.32
    }

    # Join the dummy ring plates on metal3
    set yl [expr {-1.66}]
    set yh [expr {$u + 0.2}]
    set shift [expr {$small_unit > 0 ? ($u - $small_unit) / 2.0 : 0}]
    for {set i 0} {$i < 6} {incr i} {
        foreach j {0 7} {
            set xa [expr {$arr_geo(cx,$i) + $u + 0.2}]
            set xb [expr {$arr_geo(cx,[expr {$i + 1}]) - 0.2}]
            if {$j == 0 && $i == 2} {set xb [expr {$xb + $shift}]}
            if {$j == 0 && $i == 3} {set xa [expr {$xa - $shift}]}
            arr_rect m3 $xa [expr {$arr_geo(cy,$j) + $yl + 0.42}] $xb [expr {$arr_geo(cy,$j) + $yh - 0.42}]
        }
    }
    for {set j 0} {$j < 7} {incr j} {
        foreach i {0 6} {
            arr_rect m3 [expr {$arr_geo(cx,$i) - 0.2}] [expr {$arr_geo(cy,$j) + $yh}] \
                [expr {$arr_geo(cx,$i) + $u + 0.2}] [expr {$arr_geo(cy,[expr {$j + 1}]) + $yl}]
        }
    }

    # Top plate: strips in the inner column gaps, joined by a bar that leaves through the ring
    set y1 [expr {$arr_geo(cy,1) + 0.5}]
    if {$small_unit > 0} {set y1 [expr {$arr_geo(cy,0) + ($u - $small_unit) / 2.0 + 0.5}]}
    set y2 [expr {$arr_geo(cy,6) + $u - 0.5}]
    for {set g 1} {$g <= 4} {incr g} {
        set xa [expr {$arr_geo(cx,$g) + $u + 0.45}]
        set xb [expr {$arr_geo(cx,[expr {$g + 1}]) - 0.45}]
        arr_rect m4 $xa [expr {$g == 2 ? $y1 : $arr_geo(cy,1) + 0.5}] $xb $y2
    }
    for {set j 1} {$j <= 6} {incr j} {
        for {set i 1} {$i <= 5} {incr i} {
            set x $arr_geo(cx,$i)
            set yb [expr {$arr_geo(cy,$j) + 1.0}]
            set yt [expr {$arr_geo(cy,$j) + $u - 1.0}]
            if {$i >= 2} {arr_rect m4 [expr {$x - 0.5}] $yb [expr {$x + 0.5}] $yt}
            if {$i <= 4} {arr_rect m4 [expr {$x + $u - 0.5}] $yb [expr {$x + $u + 0.5}] $yt}
        }
    }
    if {$small_unit > 0} {
        set x [expr {$arr_geo(cx,3) + ($u - $small_unit) / 2.0}]
        set y [expr {$arr_geo(cy,0) + ($u - $small_unit) / 2.0}]
        arr_rect m4 [expr {$arr_geo(cx,3) - 1.0}] [expr {$y + 0.8}] [expr {$x + 0.8}] [expr {$y + $small_unit - 0.8}]
    }
    set xt $arr_geo(xt)
    arr_hwire m4 $arr_geo(yt) [expr {$arr_geo(cx,1) + $u + 0.45}] [expr {$xt + 0.19}] 0.7
    arr_via3 $xt $arr_geo(yt)
    arr_vwire m3 $xt $arr_geo(z1b) $arr_geo(yt) 0.4
    arr_via2 $xt $arr_geo(yt)

    # Ground pin from the ring
    set xv $arr_geo(xv)
    arr_rect m3 [expr {$arr_geo(cx,6) + $u + 0.1}] [expr {$arr_geo(yv) - 0.5}] [expr {$xv + 0.2}] [expr {$arr_geo(yv) + 0.5}]
    arr_via2 $xv [expr {$arr_geo(yv) - 0.25}]
    arr_via2 $xv [expr {$arr_geo(yv) + 0.25}]
}

# Open a cell with its eight driver slices and their plate buses
proc arr_start {name z0_tracks driver_top_offset} {
    global arr_geo
    arr_open $name
    arr_layout 8 $z0_tracks $driver_top_offset
    for {set k 0} {$k < 8} {incr k} {set arr_geo(bus,$k) [expr {$arr_geo(yb0) + 0.6 * $k}]}
}

# Driver widths of the 8-4-2-1 groups, up then down
set arr_widths {2 1 0.5 0.42 2 1 0.5 0.42}

proc draw_aux_array {} {
    global arr_geo arr_widths
    arr_start aux_array 10 6.0

    # Drivers: up groups start at VSS, down groups at VREF2
    for {set k 0} {$k < 8} {incr k} {
        if {$k < 4} {
            arr_slice $k [lindex $arr_widths $k] zb za 1
        } else {
            arr_slice $k [lindex $arr_widths $k] za zb 1
        }
    }
    arr_reset 8 9
    arr_ground [expr {$arr_geo(xr) + 0.5}]

    # Reference and supply tracks, well and well taps
    set xpv $arr_geo(xpv)
    arr_hwire m1 $arr_geo(z1c) 0.8 [expr {$xpv + 0.16}] 0.32
    set xw [expr {$arr_geo(xs,7) + 3.6}]
    set y $arr_geo(z3b)
    arr_rect nwell 0.8 [expr {$arr_geo(yp) - 0.5}] $xw [expr {$y + 0.38}]
    arr_rect nsd 1.0 [expr {$y - 0.2}] [expr {$xw - 0.2}] [expr {$y + 0.2}]
    arr_hwire li $y 1.0 [expr {$xw - 0.2}] 0.17
    foreach x [arr_tap_spots $y 1.3 [expr {$xw - 0.5}]] {
        arr_rect nsc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        arr_mcon [expr {$x + 0.3}] $y
    }
    arr_hwire m1 $y 0.8 [expr {$xpv + 0.16}] 0.32

    arr_array 0

    # Pins on the right edge
    set edge $arr_geo(edge)
    set x1 [expr {$xpv - 0.2}]
    set pins {}
    foreach name {TOP VSS} y [list $arr_geo(yt) $arr_geo(yv)] index {1 14} height {0.5 1.0} {
        set x [expr {$name eq "TOP" ? $arr_geo(xt) - 0.185 : $arr_geo(xv) - 0.185}]
        lappend pins {*}[arr_pin $name $index $x $edge $y $height]
    }
    foreach name {VDD VREF2} track {z3b z1c} index {13 12} {
        arr_via1 $xpv $arr_geo($track)
        lappend pins {*}[arr_pin $name $index $x1 $edge $arr_geo($track) 0.5]
    }
    foreach name {U3 U2 U1 U0 D3 D2 D1 D0 RST VCM} t {0 1 2 3 4 5 6 7 8 9} index {3 4 5 6 7 8 9 10 2 11} {
        arr_via1 $xpv $arr_geo(z0,$t)
        lappend pins {*}[arr_pin $name $index $x1 $edge $arr_geo(z0,$t) 0.5]
    }
    arr_close aux_array
    return $pins
}

proc draw_hold {} {
    global arr_geo arr_widths
    arr_start hold 2 3.8

    # Driver copies: on leg gated by VDD, off leg by VSS, both to VSS
    for {set k 0} {$k < 8} {incr k} {
        arr_slice $k [lindex $arr_widths $k] za zb 0
    }
    arr_reset 0 1
    arr_ground [expr {$arr_geo(xr) + 0.5}]

    # Gate tracks: VDD to its pin, VSS back to the ground column
    set xpv $arr_geo(xpv)
    arr_hwire m1 $arr_geo(za) 0.8 [expr {$xpv + 0.16}] 0.32
    arr_hwire m1 $arr_geo(zb) 0.3 [expr {$arr_geo(xr) - 0.5}] 0.32
    arr_via1 0.5 $arr_geo(zb)
    arr_vwire m2 0.5 $arr_geo(z1d) $arr_geo(zb) 0.37

    arr_array [arr_g 3.386]

    # Pins on the right edge
    set edge $arr_geo(edge)
    set x1 [expr {$xpv - 0.2}]
    set pins {}
    lappend pins {*}[arr_pin H 1 [expr {$arr_geo(xt) - 0.185}] $edge $arr_geo(yt) 0.5]
    lappend pins {*}[arr_pin VSS 5 [expr {$arr_geo(xv) - 0.185}] $edge $arr_geo(yv) 1.0]
    foreach name {VDD RST VCM} y [list $arr_geo(za) $arr_geo(z0,0) $arr_geo(z0,1)] index {4 2 3} {
        arr_via1 $xpv $y
        lappend pins {*}[arr_pin $name $index $x1 $edge $y 0.5]
    }
    arr_close hold
    return $pins
}

# Comparator

# Paint one rectangle (um)
proc comp_box {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# Move the box to a point (um), where the next instance lands
proc comp_at {x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
}

# Place via1 and via2 with their metal enclosures
proc comp_via1 {x y} {
    comp_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    comp_box metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    comp_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc comp_via2 {x y} {
    comp_box metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    comp_box metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    comp_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Record a connection of a net to its horizontal m2 track at y
proc comp_hit {net y x} {
    dict lappend ::comp_hits [list $net [format %.3f $y]] $x
}

# Start a cell with empty track and pin lists
proc comp_begin {name} {
    global out_dir
    cd $out_dir
    file delete -force $name.mag
    load $name
    box values 0 0 0 0
    set ::comp_hits [dict create]
    set ::comp_pins {}
    set ::comp_count 0
}

# Draw a tap strip tied to the m2 track on top of it
proc comp_tap {kind xa xb y} {
    if {$kind eq "p"} {
        set diff nsubdiff; set cont nsubdiffcont; set net VDD
    } else {
        set diff psubdiff; set cont psubdiffcont; set net VSS
    }
    comp_box $diff $xa [expr {$y - 0.25}] $xb [expr {$y + 0.25}]
    comp_box $cont [expr {$xa + 0.2}] [expr {$y - 0.085}] [expr {$xb - 0.2}] [expr {$y + 0.085}]
    comp_box locali [expr {$xa + 0.12}] [expr {$y - 0.085}] [expr {$xb - 0.12}] [expr {$y + 0.085}]
    comp_box mcon [expr {$xa + 0.3}] [expr {$y - 0.085}] [expr {$xb - 0.3}] [expr {$y + 0.085}]
    comp_box metal1 [expr {$xa + 0.24}] [expr {$y - 0.145}] [expr {$xb - 0.24}] [expr {$y + 0.145}]
    for {set x [expr {$xa + 0.5}]} {$x < $xb - 0.3} {set x [expr {$x + 2.0}]} {
        comp_via1 $x $y
        comp_hit $net $y $x
    }
}

# Register a pin on the right edge at one of the net's tracks or beside its riser
proc comp_pin {net y} {
    lappend ::comp_pins $net $y
    dict lappend ::comp_hits [list $net [format %.3f $y]]
}

# Map a left-half x (negative, measured from the axis) onto the side being drawn
proc comp_x {x} {
    expr {$::comp_axis + $::comp_side * $x}
}

# Paint a box given in left-half coordinates
proc comp_rbox {layer x0 y0 x1 y1} {
    set a [comp_x $x0]
    set b [comp_x $x1]
    comp_box $layer [expr {min($a, $b)}] [expr {min($y0, $y1)}] [expr {max($a, $b)}] [expr {max($y0, $y1)}]
}

# Place a one-finger device at x with its S/D stripes ending at y
# With up the gate pad is on top and y is the bottom of the diffusion, else the
# device is turned over and y is its top. Returns the height of the gate pad.
# The kit's m1 covers only the stripe end (cover 1 %), because full-height m1
# stripes added about 4 fF to DP and to TAIL. The li stripe still runs the
# full width.
proc comp_dev {type w x y up {cover 1}} {
    set pmos [string match pfet* $type]
    set x0 [expr {[comp_x $x] - ($pmos ? 0.545 : 0.365)}]
    set pad [expr {$pmos ? 0.32 : 0.275}]
    if {$up} {
        comp_at $x0 [expr {$y - ($pmos ? 0.31 : 0.13)}]
        set ypad [expr {$y + $w + $pad}]
    } else {
        comp_at $x0 [expr {$y - $w - ($pmos ? 0.5 : 0.44)}]
        set ypad [expr {$y - $w - $pad}]
    }
    set via [expr {$up ? "+" : "-"}]$cover
    magic::gencell sky130::sky130_fd_pr__$type D[incr ::comp_count] \
        w $w l 0.15 nf 1 guard 0 topc $up botc [expr {!$up}] viasrc $via viadrn $via
    return $ypad
}

# Run m1 from y0 to a track at y1 and drop a via1 there
proc comp_drop {x y0 y1 {half 0.115}} {
    comp_rbox metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    comp_via1 [comp_x $x] $y1
}

# Stack via1 and via2 where an m3 riser lands on m1
proc comp_lift {x y} {
    comp_via1 [comp_x $x] $y
    comp_via2 [comp_x $x] $y
}

# Paint an m3 riser between two heights
proc comp_riser {x y0 y1} {
    comp_rbox metal3 [expr {$x - 0.15}] [expr {min($y0, $y1) - 0.17}] \
        [expr {$x + 0.15}] [expr {max($y0, $y1) + 0.17}]
}

# Paint an m2 track between two left-half x
proc comp_track {y x0 x1} {
    comp_rbox metal2 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
}

# Draw a vertical tap strip: n-type for a PMOS well (kind p), else p-type
proc comp_tapcol {kind x y0 y1} {
    set x [comp_x $x]
    set diff [expr {$kind eq "p" ? "nsubdiff" : "psubdiff"}]
    comp_box $diff [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
    comp_box ${diff}cont [expr {$x - 0.085}] [expr {$y0 + 0.2}] [expr {$x + 0.085}] [expr {$y1 - 0.2}]
    comp_box locali [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.12}]
    comp_box mcon [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
    comp_box metal1 [expr {$x - 0.145}] [expr {$y0 + 0.24}] [expr {$x + 0.145}] [expr {$y1 - 0.24}]
}

# Run a cross-coupled pair on tracks y1 (upper) and y2 from xl to xr
# The nets swap tracks at the axis, so each spends half its length on either
# track: the one on y1 at the left drops to y2 through an m3 jumper, the other
# climbs through an m2 jog.
proc comp_twist {y1 y2 xl xr} {
    set xm $::comp_axis
    set ym [expr {($y1 + $y2) / 2.0}]
    comp_box metal2 $xl [expr {$y1 - 0.13}] [expr {$xm - 0.5}] [expr {$y1 + 0.13}]
    comp_box metal2 [expr {$xm + 0.5}] [expr {$y2 - 0.13}] $xr [expr {$y2 + 0.13}]
    comp_via2 [expr {$xm - 0.5}] $y1
    comp_via2 [expr {$xm + 0.5}] $y2
    comp_box metal3 [expr {$xm - 0.67}] [expr {$ym - 0.15}] [expr {$xm - 0.33}] [expr {$y1 + 0.17}]
    comp_box metal3 [expr {$xm - 0.67}] [expr {$ym - 0.15}] [expr {$xm + 0.67}] [expr {$ym + 0.15}]
    comp_box metal3 [expr {$xm + 0.33}] [expr {$y2 - 0.17}] [expr {$xm + 0.67}] [expr {$ym + 0.15}]
    comp_box metal2 $xl [expr {$y2 - 0.13}] [expr {$xm + 0.13}] [expr {$y2 + 0.13}]
    comp_box metal2 [expr {$xm - 0.13}] [expr {$y2 - 0.13}] [expr {$xm + 0.13}] [expr {$y1 + 0.13}]
    comp_box metal2 [expr {$xm - 0.13}] [expr {$y1 - 0.13}] $xr [expr {$y1 + 0.13}]
}

# Label the pins on the right edge, report the cell and save it
proc comp_close {name ports xr} {
    foreach net $ports {
        set y [dict get $::comp_pins $net]
        comp_box metal2 [expr {$xr - 1.0}] [expr {$y - 0.25}] $xr [expr {$y + 0.25}]
        label $net c metal2
        port make
    }
    select top cell
    set bbox [lmap v [box values] {expr {$v * 0.005}}]
    select clear
    puts "$name: bounding box [format {%.3f %.3f %.3f %.3f} {*}$bbox] um"
    if {[lindex $bbox 0] != 0 || [lindex $bbox 1] != 0} {
        puts "$name: warning, lower-left corner is not at the origin"
    }
    set pins {}
    foreach net $ports {
        lappend pins $net [format %.3f [dict get $::comp_pins $net]]
    }
    set ys [lsort -real [lmap {net y} $pins {set y}]]
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        if {$b - $a < 0.999} {puts "$name: warning, pins at $a and $b are closer than 1.0 um"}
    }
    puts "$name: pins $pins"
    writeall force
    return $pins
}

# Comparator: StrongARM with SR latch
# Everything is drawn for the left half and mirrored about the axis, with the
# nets of each pair swapped (DP DN, XP XN, INP INN, OUTP OUTN, LP LN).
proc draw_comparator {} {
    global pair_nf
    comp_begin comparator
    set n nfet_01v8
    set p pfet_01v8
    set ::comp_axis [expr {$pair_nf + 2.08}]
    set xm $::comp_axis
    set xr [expr {$xm + max(6.7, $pair_nf + 2.08)}]

    # Stack rows and tracks from the bottom up
    set vss_low 0.25
    set bar_low 0.85
    set e0 1.2
    set out_low [expr {$e0 + 0.9}]
    set clkc [expr {$out_low + 1.0}]
    set out_high [expr {$clkc + 1.0}]
    set d0 [expr {$out_high + 0.55}]
    set d1 [expr {$d0 + 1.0}]
    set vdd_mid [expr {$d1 + 0.45}]
    set clkb_mid [expr {$vdd_mid + 0.6}]
    set xn_mid [expr {$clkb_mid + 0.6}]
    set vss_mid [expr {$xn_mid + 0.6}]
    set c0 [expr {$vss_mid + 0.45}]
    set clkb [expr {$c0 + 0.95}]
    set x_low [expr {$clkb + 0.9}]
    set x_high [expr {$x_low + 0.6}]
    set b1 [expr {$x_high + 2.4}]
    set vdd [expr {$b1 + 0.45}]
    set d_low [expr {$vdd + 0.6}]
    set d_high [expr {$d_low + 0.6}]
    set tail [expr {$d_high + 0.6}]
    set a0 [expr {$tail + 0.45}]
    set a1 [expr {$a0 + 5.5}]
    set g_low [expr {$a1 + 0.45}]
    set g_high [expr {$g_low + 1.0}]

    foreach ::comp_side {1 -1} {
        # Draw input pair in common centroid (ABBABAAB), dummy outside
        # The two middle fingers get 0.5 um more between them, room for the swaps.
        for {set j 0} {$j < $pair_nf} {incr j} {
            set x [expr {$j - $pair_nf + 0.25}]
            set inp [expr {[string index ABBABAAB [expr {$j % 8}]] eq "A"}]
            set dx [expr {$j % 2 ? 0.22 : -0.22}]
            set pad [comp_dev $p 5.5 $x $a0 1]
            comp_drop $x $pad [expr {$inp ? $g_high : $g_low}] 0.13
            comp_drop [expr {$x + $dx}] [expr {$a0 + 0.1}] [expr {$inp ? $d_low : $d_high}]
            comp_drop [expr {$x - $dx}] [expr {$a0 + 0.1}] $tail
        }
        set x [expr {-$pair_nf - 0.75}]
        set pad [comp_dev $p 5.5 $x $a0 1 100]
        comp_rbox metal1 [expr {$x - 0.335}] [expr {$a1 - 0.1}] [expr {$x + 0.335}] [expr {$pad + 0.115}]
        foreach dx {-0.22 0.22} {comp_drop [expr {$x + $dx}] [expr {$a0 + 0.1}] $vdd}
        comp_tapcol p [expr {-$pair_nf - 1.65}] [expr {$b1 - 2.0}] $a1
        comp_via1 [comp_x [expr {-$pair_nf - 1.65}]] $vdd

        # Draw latch PMOS MLP (two fingers) and tail switch MT (four)
        foreach x {-3.75 -2.75} {set pad_l [comp_dev $p 2 $x $b1 0]}
        foreach x {-1.75 -0.75} {set pad_t [comp_dev $p 1.5 $x $b1 0]}
        foreach x {-3.97 -2.53} {comp_drop $x [expr {$b1 - 0.1}] $d_low}
        foreach x {-1.97 -0.53} {comp_drop $x [expr {$b1 - 0.1}] $vdd}
        foreach x {-1.53 -0.97} {comp_drop $x [expr {$b1 - 0.1}] $tail}
        set y [expr {$b1 - 0.25}]
        comp_rbox metal1 -3.645 [expr {$y - 0.16}] -2.855 [expr {$y + 0.16}]
        comp_lift -3.25 $y

        # Draw latch NMOS MRP (two fingers) and reset switches MS1, MS3
        foreach x {-3.75 -2.75} {set pad_r [comp_dev $n 1.5 $x $c0 1]}
        foreach x {-1.75 -0.75} {set pad_s [comp_dev $n 0.42 $x $c0 1]}
        foreach x {-3.97 -2.53 -1.53 -0.53} {comp_drop $x [expr {$c0 + 0.1}] $vss_mid}
        comp_drop -0.97 [expr {$c0 + 0.1}] $xn_mid
        set y [expr {$c0 + 0.22}]
        comp_rbox metal1 -3.645 [expr {$y - 0.16}] -2.855 [expr {$y + 0.16}]
        comp_lift -3.25 $y
        comp_tapcol n -4.65 $c0 [expr {$c0 + 1.5}]
        comp_drop -4.65 [expr {$c0 + 0.5}] $vss_mid 0.145

        # Join the gates of rows B and C
        foreach x {-3.75 -2.75} {
            comp_rbox metal1 [expr {$x - 0.13}] $pad_r [expr {$x + 0.13}] $pad_l
            comp_via1 [comp_x $x] $x_low
        }
        foreach x {-1.75 -0.75} {
            comp_rbox metal1 [expr {$x - 0.13}] $pad_s [expr {$x + 0.13}] $pad_t
            comp_via1 [comp_x $x] $clkb
        }

        # Carry DP down to MS1 and XN down to the SR latch on m3
        comp_lift -1.97 [expr {$c0 + 0.21}]
        comp_via2 [comp_x -1.97] $d_low
        comp_riser -1.97 [expr {$c0 + 0.21}] $d_low
        set xn_gate [expr {$out_low + 0.5}]
        comp_riser -3.25 $xn_gate [expr {$b1 - 0.25}]
        comp_via2 [comp_x -3.25] $x_high
        comp_via2 [comp_x -3.25] $xn_mid
        comp_track $xn_mid -3.435 -0.81

        # Draw SR latch PMOS MQ0A, MQ0B and clock inverter MCP
        foreach x {-3.0 -2.0 -0.5} {set pad_d [comp_dev $p 1 $x $d1 0]}
        foreach x {-3.22 -0.72} {comp_drop $x [expr {$d1 - 0.1}] $vdd_mid}
        comp_drop -0.28 [expr {$d1 - 0.1}] $clkb_mid
        comp_rbox metal1 -2.895 [expr {$d1 - 0.35}] -2.105 [expr {$d1 - 0.05}]
        comp_lift -1.78 [expr {$d1 - 0.25}]
        comp_tapcol p -3.9 $d0 $d1
        comp_drop -3.9 [expr {$d1 - 0.5}] $vdd_mid 0.145
        comp_rbox nwell -4.33 [expr {$d0 - 0.5}] 0 [expr {$d1 + 0.31}]

        # Draw SR latch NMOS MQ0C, MQ0D and clock inverter MCN
        foreach x {-3.0 -2.0 -0.5} {set pad_e [comp_dev $n 0.5 $x $e0 1]}
        foreach x {-3.22 -2.22 -0.72} {
            comp_rbox metal1 [expr {$x - 0.115}] $vss_low [expr {$x + 0.115}] [expr {$e0 + 0.1}]
        }
        foreach x {-2.78 -1.78 -0.28} {comp_drop $x [expr {$e0 + 0.1}] $bar_low}
        comp_track $bar_low -2.94 -1.62
        comp_lift -1.78 [expr {$e0 + 0.25}]

        # Join the SR latch gates and cross-couple OUTP and OUTN
        foreach x {-3.0 -2.0 -0.5} {
            comp_rbox metal1 [expr {$x - 0.13}] $pad_e [expr {$x + 0.13}] $pad_d
        }
        comp_via2 [comp_x -3.25] $xn_gate
        comp_via1 [comp_x -3.0] $xn_gate
        comp_track $xn_gate -3.435 -2.87
        comp_via1 [comp_x -2.0] [expr {$::comp_side > 0 ? $out_low : $out_high}]
        comp_via1 [comp_x -0.5] $clkc
        comp_riser -1.78 [expr {$e0 + 0.25}] [expr {$d1 - 0.25}]
        comp_via2 [comp_x -1.78] [expr {$::comp_side > 0 ? $out_high : $out_low}]

        # Bring the clock line up from the inverter on both sides
        comp_track $bar_low -1.285 0
        comp_track $clkb_mid -1.285 0
        foreach y [list $bar_low $clkb_mid $clkb] {comp_via2 [comp_x -1.1] $y}
        comp_riser -1.1 $bar_low $clkb
    }

    # Draw the pairs that swap at the axis and the shared tracks
    comp_twist $g_high $g_low [expr {$xm - $pair_nf + 0.09}] $xr
    comp_twist $d_high $d_low [expr {$xm - $pair_nf - 0.13}] [expr {$xm + $pair_nf + 0.13}]
    comp_twist $x_high $x_low [expr {$xm - 3.91}] [expr {$xm + 3.91}]
    foreach y [list $out_high $out_low] {
        comp_box metal2 [expr {$xm - 4.2}] [expr {$y - 0.13}] $xr [expr {$y + 0.13}]
    }
    comp_box metal2 [expr {$xm - $pair_nf + 0.31}] [expr {$tail - 0.13}] [expr {$xm + $pair_nf - 0.31}] [expr {$tail + 0.13}]
    comp_box metal2 [expr {$xm - $pair_nf - 1.81}] [expr {$vdd - 0.13}] $xr [expr {$vdd + 0.13}]
    comp_box metal2 [expr {$xm - 1.91}] [expr {$clkb - 0.13}] [expr {$xm + 1.91}] [expr {$clkb + 0.13}]
    comp_box metal2 [expr {$xm - 4.2}] [expr {$clkc - 0.13}] $xr [expr {$clkc + 0.13}]
    comp_box nwell 0 [expr {$b1 - 2.5}] [expr {2 * $xm}] [expr {$a1 + 0.5}]

    # Draw the supplies, with risers on both sides
    comp_box metal2 [expr {$xm - 5.535}] [expr {$vss_mid - 0.13}] $xr [expr {$vss_mid + 0.13}]
    comp_box metal2 [expr {$xm - 4.885}] [expr {$vdd_mid - 0.13}] [expr {$xm + 4.885}] [expr {$vdd_mid + 0.13}]
    comp_box metal2 [expr {$xm - 5.535}] [expr {$vss_low - 0.13}] [expr {$xm + 5.535}] [expr {$vss_low + 0.13}]
    comp_tap n [expr {$xm - 4.5}] [expr {$xm + 4.5}] $vss_low
    foreach ::comp_side {1 -1} {
        foreach {x y0 y1} [list -4.7 $vdd_mid $vdd -5.35 $vss_low $vss_mid] {
            comp_via2 [comp_x $x] $y0
            comp_via2 [comp_x $x] $y1
            comp_riser $x $y0 $y1
        }
    }

    # Place the pins, inputs at the top and clock at the bottom
    foreach {net y} [list INN $g_high INP $g_low VDD $vdd VSS $vss_mid \
            OUTP $out_high OUTN $out_low CLKC $clkc] {
        comp_pin $net $y
    }
    return [comp_close comparator {INP INN CLKC OUTP OUTN VDD VSS} $xr]
}

# Mux and gate copy

# Place mcon with its enclosure
proc mux_mcon {x y} {
    comp_box mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    comp_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Stack via2 and via3 onto a via1 pad
# The metals go down before the cuts, because paint over a cut erases it.
proc mux_via3 {x y} {
    comp_box metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    comp_box metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    comp_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    comp_box metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    comp_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Draw a vertical or horizontal wire of a given width
proc mux_vwire {layer x y0 y1 {w 0.14}} {
    comp_box $layer [expr {$x - $w / 2}] [expr {min($y0, $y1)}] [expr {$x + $w / 2}] [expr {max($y0, $y1)}]
}

proc mux_hwire {layer y x0 x1 {w 0.14}} {
    comp_box $layer [expr {min($x0, $x1)}] [expr {$y - $w / 2}] [expr {max($x0, $x1)}] [expr {$y + $w / 2}]
}

# Place a one-finger device by gate centre and diffusion bottom
# Neighbours 0.44 um apart share a source/drain stripe, so a row of them
# forms one diffusion with every gate contact on the bottom side.
proc mux_fet {type w xg ydiff {vias {0 0}}} {
    set pmos [string match pfet* $type]
    comp_at [expr {$xg - ($pmos ? 0.545 : 0.365)}] [expr {$ydiff - ($pmos ? 0.5 : 0.44)}]
    magic::gencell sky130::sky130_fd_pr__$type D[incr ::mux_count] w $w l 0.15 nf 1 \
        guard 0 topc 0 botc 1 viadrn [lindex $vias 0] viasrc [lindex $vias 1] viagate 0
}

# Draw a substrate tap stacked up to m3
proc mux_ptap {x y} {
    comp_box psubdiff [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    comp_box psubdiffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    comp_box locali [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    mux_mcon $x $y
    comp_via1 $x $y
    comp_via2 $x $y
}

# Start a cell with an empty pin list
# A cell already in memory is dropped first, so a redraw starts empty.
proc mux_begin {name} {
    global out_dir
    cd $out_dir
    file delete -force $name.mag
    if {[cellname list exists $name] ne "0"} {
        load mux_scratch
        cellname delete $name
    }
    load $name
    catch {cellname delete mux_scratch}
    box values 0 0 0 0
    set ::mux_pins {}
    set ::mux_count 0
}

# Draw one branch around its centre line g, the N row bottom at yn
# The P row reads MID OUT MID IN MID from the left and the N row MID IN MID
# OUT MID, so the IN stripes face each other across the well gap and the OUT
# stripes lie toward the outer ends, under the OUT line.
proc mux_branch {g yn yvcm net yline} {
    set yp [expr {$yn + 1.0}]
    set ytop [expr {$yn + 2.0}]
    set ymid [expr {$ytop + 0.35}]
    set yin [expr {$ymid + 0.5}]
    set yout [expr {$yin + 0.55}]

    # Place the P row, the N row and the clamp
    # An off branch of the gate match leaves its input side fingers out.
    set off [expr {[dict get $net IN] eq [dict get $net MID]}]
    set fingers [expr {$off ? 2 : 4}]
    for {set k 0} {$k < $fingers} {incr k} {
        mux_fet pfet_01v8 1 [expr {$g - 1.985 + 0.44 * $k}] $yp
        mux_fet nfet_01v8_lvt 2 [expr {$g + 2.205 - 0.22 - 0.44 * $k}] $yn
    }
    mux_fet nfet_01v8 0.42 [expr {$g - 3.285}] $yp {+10 0}

    # Join the gate pads of each row in poly and li
    set reach [expr {$off ? 1.38 : 0.5}]
    comp_box poly [expr {$g - 2.15}] [expr {$yp - 0.485}] [expr {$g - $reach}] [expr {$yp - 0.155}]
    comp_box locali [expr {$g - 3.45}] [expr {$yp - 0.405}] [expr {$g - $reach}] [expr {$yp - 0.19}]
    comp_box poly [expr {$g + $reach}] [expr {$yn - 0.44}] [expr {$g + 2.15}] [expr {$yn - 0.11}]
    comp_box locali [expr {$g + $reach}] [expr {$yn - 0.36}] [expr {$g + 2.15}] [expr {$yn - 0.19}]

    # Raise the stripes in li to their joins
    set stripes [list [expr {$g - 3.065}] MID]
    foreach x0 [list [expr {$g - 2.205}] [expr {$g + 0.445}]] order {{MID OUT MID IN MID} {MID IN MID OUT MID}} {
        foreach role $order k {0 1 2 3 4} {lappend stripes [expr {$x0 + 0.44 * $k}] $role}
    }
    set yjoin [dict create MID $ymid IN $yin OUT $yout]
    foreach {x role} $stripes {
        if {$off && abs($x - $g) < 1.0} continue
        set y [dict get $yjoin $role]
        set yb [expr {$x < $g - 2.5 ? $yp + 0.42 : $ytop}]
        comp_box locali [expr {$x - 0.085}] [expr {$yb - 0.1}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        mux_mcon $x $y
        if {$role eq "OUT"} {comp_via1 $x $y}
    }

    # Join MID and IN on m1, then drop IN to its channel line on m2
    mux_hwire metal1 $ymid [expr {$g - 3.2}] [expr {$g + 2.34}] 0.26
    mux_hwire metal1 $yin [expr {$g - 1.02}] [expr {$g + 1.02}] 0.26
    comp_via1 $g $yin
    mux_vwire metal2 $g $yline $yin

    # Tie the input wiring of an off branch to its middle node
    if {$off} {
        mux_vwire metal1 [expr {$g + 0.445}] $ymid $yin 0.26
    }
    comp_via2 $g $yline

    # Tap the gate strips for EN and EN_B
    mux_mcon [expr {$g + 1.495}] [expr {$yn - 0.275}]
    comp_via1 [expr {$g + 1.495}] [expr {$yn - 0.275}]
    mux_mcon [expr {$g - 1.485}] [expr {$yp - 0.32}]
    comp_via1 [expr {$g - 1.485}] [expr {$yp - 0.32}]

    # Drop VCM from the clamp to its line
    mux_vwire metal1 [expr {$g - 3.505}] $yvcm [expr {$yp + 0.1}]
    return $yout
}

# Draw a cell of three branches, with or without the enable logic
# Maps give each branch its nets; ports lists the pins in order, top first.
proc mux_cell {name maps logic ports {x0 3.7} {yl 3.25}} {
    global pitch
    mux_begin $name
    set g0 $x0
    set lx0 [expr {$g0 - 3.55}]
    set xend [expr {$g0 + 2 * $pitch + 2.89}]
    set xv [expr {$xend + 0.4}]
    set xp [expr {$xv + 0.6}]
    set xr [expr {$xp + 1.5}]

    # Draw branches, each dropping IN to its own channel line
    set lines [lmap y {8.22 6.72 5.22} {expr {$yl + $y}}]
    set yvcm [expr {$yl + 10.72}]
    set yn [expr {$yvcm + 0.73}]
    set g $g0
    foreach map $maps y $lines {
        set yout [mux_branch $g $yn $yvcm $map $y]
        lappend gs $g
        comp_box nwell [expr {$g - 2.53}] [expr {$yl + 2.0}] [expr {$g - 0.12}] [expr {$yn + 0.6}]
        set g [expr {$g + $pitch}]
    }

    # Run the channel lines at equal length on m3, pins on m2
    foreach map $maps y $lines {
        mux_hwire metal3 $y [expr {$g0 - 0.2}] [expr {$xp + 0.17}] 0.3
        set net [dict get $map IN]
        if {$net in $ports} {
            comp_via2 $xp $y
            mux_hwire metal2 $y $xp $xr
            lappend ::mux_pins $net $y
        }
    }

    # Run OUT along the top
    mux_hwire metal2 $yout [expr {$g0 - 1.9}] $xr 0.2
    lappend ::mux_pins OUT $yout

    # Shield the channel at the same pitch, VDD below and VSS above
    # The VSS line also carries the substrate taps near the N rows.
    foreach y [list [expr {$yl + 2.72}] $yl] x [list [expr {$lx0 + 0.3}] [expr {$lx0 - 0.4}]] \
        shield [list [expr {$yl + 3.72}] [expr {$yl + 9.72}]] {
        mux_hwire metal3 $shield $x [expr {$xp + 0.17}] 0.3
        comp_via1 $x $y
        mux_vwire metal2 $x $y $shield
        comp_via2 $x $shield
    }
    foreach g $gs {mux_ptap [expr {$g - 3.0}] [expr {$yl + 9.72}]}

    # Run VCM under the rows and down the right side to its pin
    mux_hwire metal1 $yvcm [expr {$g0 - 3.6}] [expr {$xv + 0.07}] 0.23
    mux_vwire metal1 $xv [expr {$yl + 1.0}] $yvcm
    comp_via1 $xv [expr {$yl + 1.0}]
    mux_hwire metal2 [expr {$yl + 1.0}] $xv $xr
    lappend ::mux_pins VCM [expr {$yl + 1.0}]

    # Place the logic row, or taps and rails alone
    set xs {}
    foreach g $gs map $maps {
        set lx [expr {$g - 3.55}]
        if {$logic} {
            set cells {nor2_1 nand2_1 tapvpwrvgnd_1 inv_1 fill_4}
        } else {
            set cells {- - tapvpwrvgnd_1}
        }
        foreach cell $cells dx {0 1.38 2.76 3.22 4.6} {
            if {$cell in {- ""}} continue
            comp_at [expr {$lx + $dx}] $yl
            getcell sky130_fd_sc_hd__$cell
        }
        lappend xs $lx
    }
    foreach y [list $yl [expr {$yl + 2.72}]] net {VSS VDD} {
        mux_hwire metal1 $y [expr {$lx0 - 0.6}] $xend 0.48
        comp_via1 [expr {$xend - 0.3}] $y
        mux_hwire metal2 $y [expr {$xend - 0.3}] $xr
        lappend ::mux_pins $net $y
    }

    # Wire the logic of each branch, or tie its gates to the rails
    set bus [dict create]
    foreach g $gs lx $xs map $maps k {0 1 2} {
        set en [dict get $map EN]
        set enb [dict get $map EN_B]
        set xen [expr {$g + 1.495}]
        set xenb [expr {$g - 1.485}]

        # Climb to the gate strips on m4
        # An m2 run beside the IN drop couples about 30 aF/um, m4 far less.
        set yrise [expr {$yl + 3.0}]
        foreach x [list $xen $xenb] ytop [list [expr {$yn - 0.275}] [expr {$yn + 0.68}]] {
            mux_via3 $x $yrise
            mux_vwire metal4 $x $yrise $ytop 0.3
            mux_via3 $x $ytop
        }
        if {!$logic} {
            foreach x [list $xen $xenb] net [list $en $enb] {
                set y [expr {$net eq "VDD" ? $yl + 2.72 : $yl}]
                mux_vwire metal2 $x $y $yrise 0.37
                comp_via1 $x $y
            }
            continue
        }

        # Pick up nor inputs on m2 for the enable buses
        foreach x [list [expr {$lx + 0.23}] [expr {$lx + 1.15}]] net [lreverse [dict get $map NOR]] {
            mux_mcon $x [expr {$yl + 1.19}]
            comp_via1 $x [expr {$yl + 1.19}]
            dict lappend bus $net $x [expr {$yl + 1.19}]
        }

        # Join NOR output to NAND input on m1
        set xy [expr {$lx + 0.26}]
        set xb [expr {$lx + 1.605}]
        mux_mcon $xy [expr {$yl + 1.83}]
        mux_mcon $xb [expr {$yl + 1.19}]
        comp_box metal1 [expr {$xy - 0.13}] [expr {$yl + 1.70}] [expr {$xb + 0.13}] [expr {$yl + 1.96}]
        comp_box metal1 [expr {$xb - 0.13}] [expr {$yl + 1.19}] [expr {$xb + 0.13}] [expr {$yl + 1.96}]

        # Drop S below the row and out to its pin
        set xsel [expr {$lx + 2.525}]
        set ys [expr {$yl - 3.0 + $k}]
        mux_mcon $xsel [expr {$yl + 1.19}]
        comp_via1 $xsel [expr {$yl + 1.19}]
        mux_vwire metal2 $xsel $ys [expr {$yl + 1.19}]
        mux_hwire metal2 $ys [expr {$xsel - 0.07}] $xr
        lappend ::mux_pins [dict get $map S] $ys

        # Raise EN_B from the nand output, and feed the inverter on m1
        set xa [expr {$lx + 3.665}]
        mux_mcon $xenb [expr {$yl + 1.19}]
        mux_mcon $xa [expr {$yl + 1.19}]
        comp_via1 $xenb [expr {$yl + 1.19}]
        mux_vwire metal2 $xenb [expr {$yl + 1.19}] $yrise
        comp_box metal1 [expr {$xenb - 0.13}] [expr {$yl + 1.19}] [expr {$xenb + 0.13}] [expr {$yl + 1.90}]
        comp_box metal1 [expr {$xa - 0.13}] [expr {$yl + 1.19}] [expr {$xa + 0.13}] [expr {$yl + 1.90}]
        mux_hwire metal1 [expr {$yl + 1.77}] [expr {$xenb - 0.13}] [expr {$xa + 0.13}] 0.26

        # Bring EN out beside the inverter and up to the N row
        set xy [expr {$lx + 4.125}]
        mux_mcon $xy [expr {$yl + 1.53}]
        mux_hwire metal1 [expr {$yl + 1.53}] [expr {$xy - 0.13}] [expr {$xen + 0.13}] 0.32
        comp_via1 $xen [expr {$yl + 1.53}]
        dict lappend bus $en $xen [expr {$yl + 1.53}]
        mux_vwire metal2 $xen [expr {$yl + 1.53}] $yrise
    }

    # Run the enable buses on m3 inside the row
    foreach net [lsort [dict keys $bus]] ybus {0.65 1.3 1.95} {
        if {$net eq ""} continue
        set y [expr {$yl + $ybus}]
        set xlist {}
        foreach {x ypad} [dict get $bus $net] {
            mux_vwire metal2 $x $y $ypad
            comp_via2 $x $y
            lappend xlist $x
        }
        mux_hwire metal3 $y [tcl::mathfunc::min {*}$xlist] [tcl::mathfunc::max {*}$xlist] 0.3
    }

    # Label the pins in port order
    foreach net $ports {
        set y [dict get $::mux_pins $net]
        comp_box metal2 [expr {$xr - 1.0}] [expr {$y - 0.25}] $xr [expr {$y + 0.25}]
        label $net c metal2
        port make
    }

    # Redraw shifted if the lower-left corner is off the origin
    select top cell
    lassign [lmap v [box values] {expr {$v * 0.005}}] left bottom
    select clear
    if {abs($left) > 0.001 || abs($bottom) > 0.001} {
        return [mux_cell $name $maps $logic $ports [expr {$x0 - $left}] [expr {$yl - $bottom}]]
    }
    return [mux_finish $name $ports]
}

# Report the bounding box and pins, then write the cell
proc mux_finish {name ports} {
    select top cell
    set bbox [lmap v [box values] {expr {$v * 0.005}}]
    select clear
    puts "$name: bounding box [format {%.3f %.3f %.3f %.3f} {*}$bbox] um"

    set pins {}
    foreach net $ports {lappend pins $net [format %.3f [dict get $::mux_pins $net]]}
    set ys [lsort -real [lmap {n y} $pins {set y}]]
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        if {$b - $a < 0.999} {puts "$name: warning, pins at $a and $b are closer than 1.0 um"}
    }
    puts "$name: pins $pins"
    writeall force
    return $pins
}

# Space the branches (um)
set pitch 6.44

# Mux: three branches onto the comparator's INN
proc draw_mux {} {
    addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
    foreach b {H U D} others {{U D} {H D} {H U}} {
        lappend maps [dict create IN IN_$b MID MID_$b OUT OUT VCM VCM EN EN_$b EN_B EN_${b}_B \
            S S_$b NOR [lmap o $others {set o EN_$o}]]
    }
    return [mux_cell mux $maps 1 {OUT IN_H IN_U IN_D S_H S_U S_D VCM VDD VSS}]
}

# Gate match: branch H conducting, U and D off, gates tied to the rails
# The off branches leave out their input fingers but keep the IN wiring, tied
# to their own middle node, so OUT and IN see the same neighbours as in the mux.
proc draw_gate_match {} {
    addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
    set maps [list [dict create IN IN MID MID OUT OUT VCM VCM EN VDD EN_B VSS]]
    foreach mid {MIDU MIDD} {
        lappend maps [dict create IN $mid MID $mid OUT OUT VCM VCM EN VSS EN_B VDD]
    }
    return [mux_cell gate_match $maps 0 {OUT IN VCM VDD VSS}]
}

# Trim bank

set trim_unit 1.40

# Snap to the 5 nm grid
proc trim_um {v} {
    return [format %.3fum [expr {round($v * 200) / 200.0}]]
}

proc trim_rect {layer x0 y0 x1 y1} {
    box values [trim_um [expr {min($x0, $x1)}]] [trim_um [expr {min($y0, $y1)}]] \
        [trim_um [expr {max($x0, $x1)}]] [trim_um [expr {max($y0, $y1)}]]
    paint $layer
}

proc trim_pad {layer x y size} {
    set h [expr {$size / 2.0}]
    trim_rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Draw a wire through a list of corner points
proc trim_wire {layer width args} {
    set h [expr {$width / 2.0}]
    foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
        if {$x1 eq ""} break
        trim_rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
            [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
    }
}

proc trim_via {kind x y} {
    switch $kind {
        v1 {trim_pad m1 $x $y 0.32; trim_pad via1 $x $y 0.26; trim_pad m2 $x $y 0.32}
        v2 {trim_pad m2 $x $y 0.37; trim_pad via2 $x $y 0.28; trim_pad m3 $x $y 0.4}
        v3 {trim_pad m3 $x $y 0.4; trim_pad via3 $x $y 0.32; trim_pad m4 $x $y 0.45}
        v12 {trim_via v1 $x $y; trim_via v2 $x $y}
    }
}

# Draw a tap row under a supply rail
proc trim_tap {kind x0 x1 y} {
    if {$kind eq "p"} {set diff psubdiff; set cont psc} else {set diff nsubdiff; set cont nsc}
    trim_rect $diff $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    trim_rect $cont [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    trim_rect li [expr {$x0 + 0.05}] [expr {$y - 0.17}] [expr {$x1 - 0.05}] [expr {$y + 0.17}]
    trim_rect viali [expr {$x0 + 0.15}] [expr {$y - 0.085}] [expr {$x1 - 0.15}] [expr {$y + 0.085}]
}

# Generate one transistor and find its gate centre from the lower-left corner
proc trim_proto {kind w} {
    global trim_protos
    set w [format %.2f $w]
    if {[info exists trim_protos($kind$w)]} {return $trim_protos($kind$w)}
    load trim_scratch
    box values 0 0 0 0
    if {$kind eq "n"} {
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 p0 w $w l 0.15 nf 1 guard 0 botc 0
    } else {
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 p0 w $w l 0.15 nf 1 guard 0 topc 0
    }
    set cell [instance list celldef p0]
    select cell p0
    delete
    load $cell
    select top cell
    lassign [select bbox] bx0 by0
    select area ${kind}mos
    lassign [select bbox] gx0 gy0 gx1 gy1
    select clear
    set dx [expr {(($gx0 + $gx1) / 2.0 - $bx0) * 0.005}]
    set dy [expr {(($gy0 + $gy1) / 2.0 - $by0) * 0.005}]
    set trim_protos($kind$w) [list $cell $dx $dy]
    return $trim_protos($kind$w)
}

proc trim_place {proto x y} {
    lassign $proto cell dx dy
    box values [trim_um [expr {$x - $dx}]] [trim_um [expr {$y - $dy}]] \
        [trim_um [expr {$x - $dx}]] [trim_um [expr {$y - $dy}]]
    getcell $cell
}

# Draw a metal2 pin at the right edge, fed from x
proc trim_pin {name x y edge} {
    trim_wire m2 0.2 $x $y [expr {$edge - 0.4}] $y
    trim_rect m2 [expr {$edge - 0.8}] [expr {$y - 0.25}] $edge [expr {$y + 0.25}]
    box values [trim_um [expr {$edge - 0.8}]] [trim_um [expr {$y - 0.25}]] [trim_um $edge] [trim_um [expr {$y + 0.25}]]
    label $name e metal2
    port make
}

# Draw one strip of plate logic (kind bit or half, wd the driver width, bx the plate drop,
# vdd_x and vss_x the supply buses)
proc trim_strip {kind xs yb wd bx vdd_x vss_x} {
    foreach {name v} {yN 1.7 yP 5.2 yT 0.75 yB 1.2 yLink 2.66 yLo 3.25 yUp 3.85 yAp 6.15} {
        set $name [expr {$yb + $v}]
    }
    set wn 0.5
    set wp 1.0
    foreach name {I A Bc D C J L H} i {0 1 2 3 4 5 6 7} {
        set c($name) [expr {$xs + 1.4 * $i}]
        set x($name,L) [expr {$c($name) - 0.22}]
        set x($name,R) [expr {$c($name) + 0.22}]
    }

    # Draw rails, taps and well
    trim_rect m1 0 $yb [expr {$vss_x + 0.44}] [expr {$yb + 0.48}]
    trim_rect m1 0 [expr {$yb + 6.5}] [expr {$vdd_x + 0.4}] [expr {$yb + 6.98}]
    trim_tap p [expr {$xs - 0.5}] [expr {$c(H) + 0.6}] [expr {$yb + 0.24}]
    trim_rect nwell 0 [expr {$yb + 3.95}] [expr {$c(J) + 0.9}] [expr {$yb + 7.2}]
    trim_tap n [expr {$xs - 0.5}] [expr {$c(J) + 0.6}] [expr {$yb + 6.74}]
    trim_via v12 $vdd_x [expr {$yb + 6.74}]
    trim_via v12 $vss_x [expr {$yb + 0.24}]

    if {$kind eq "bit"} {
        set cols {I A Bc D C J}
        set vdd_side {I L A L D L J L}
        set vss_side {I L Bc L C R J L L L}
    } else {
        set cols {I D J}
        set vdd_side {I L D R J L}
        set vss_side {I L D R J L L L}
    }

    # Place devices and join gate columns
    set pmos [trim_proto p $wp]
    set nmos [trim_proto n $wn]
    set ndrv [trim_proto n $wd]
    foreach col $cols {
        trim_place $pmos $c($col) $yP
        trim_place $nmos $c($col) $yN
        trim_rect m1 [expr {$c($col) - 0.145}] [expr {$yN + $wn / 2.0 + 0.16}] \
            [expr {$c($col) + 0.145}] [expr {$yP - $wp / 2.0 - 0.205}]
    }
    foreach col {L H} top [list $yLink [expr {$yUp + 0.1}]] {
        trim_place $ndrv $c($col) $yN
        trim_rect m1 [expr {$c($col) - 0.145}] [expr {$yN + $wd / 2.0 + 0.16}] [expr {$c($col) + 0.145}] $top
    }

    # Tie sources to the rails
    foreach {col side} $vdd_side {
        set xv $x($col,$side)
        trim_rect m1 [expr {$xv - 0.115}] $yP [expr {$xv + 0.115}] [expr {$yb + 6.6}]
    }
    foreach {col side} $vss_side {
        set xv $x($col,$side)
        trim_rect m1 [expr {$xv - 0.115}] [expr {$yb + 0.3}] [expr {$xv + 0.115}] $yN
    }

    # Join the driver pair and route the plate output
    trim_wire m1 0.23 $x(L,R) $yN $x(H,L) $yN
    set xb [expr {($c(L) + $c(H)) / 2}]
    trim_via v1 $xb $yN
    trim_wire m2 0.2 $xb $yN $xb $yB $bx $yB
    trim_via v2 $bx $yB
    trim_via v12 $x(H,R) $yN

    # Route the plate level inverter, LO to HI
    trim_wire m1 0.3 [expr {$c(C) + 0.7}] $yLink $c(L) $yLink
    trim_via v1 $x(J,R) $yN
    trim_via v1 $x(J,R) $yP
    trim_wire m2 0.2 $x(J,R) $yN $x(J,R) $yP
    trim_wire m2 0.2 $x(J,R) $yUp $c(H) $yUp
    trim_via v1 $c(H) $yUp

    # Link the input gates to the pin track
    set xt [expr {$c(I) + 0.7}]
    trim_wire m1 0.3 $c(I) $yLink $xt $yLink
    trim_via v1 $xt $yLink
    trim_wire m2 0.2 $xt $yLink $xt $yT

    # Contact the first inverter output, TB or LOH
    trim_via v1 $x(I,R) $yN
    trim_via v1 $x(I,R) $yP

    if {$kind eq "bit"} {
        # Bridge neighbouring devices
        trim_wire m1 0.23 $x(A,R) $yP $x(Bc,L) $yP
        trim_wire m1 0.23 $x(D,R) $yP $x(C,L) $yP
        trim_wire m1 0.23 $x(Bc,R) $yN $x(D,L) $yN
        trim_wire li 0.2 $x(A,R) $yN $x(A,R) [expr {$yb + 1.1}] $x(C,L) [expr {$yb + 1.1}] $x(C,L) $yN
        trim_wire m1 0.3 $c(I) $yLink $c(A) $yLink

        # Tap APPLYB and APPLY from the vertical buses
        trim_via v12 $c(Bc) $yLink
        trim_via v12 $c(C) $yLink

        # Route TB to the D column
        trim_wire m2 0.2 $x(I,R) $yN $x(I,R) $yAp $c(D) $yAp $c(D) $yUp
        trim_via v1 $c(D) $yUp

        # Route the exclusive-or output LO
        foreach {col side row} {A L yN Bc R yP D R yN C R yP} {
            set xv $x($col,$side)
            trim_via v1 $xv [set $row]
            trim_wire m2 0.2 $xv [set $row] $xv $yLo
        }
        trim_wire m2 0.2 $x(A,L) $yLo [expr {$c(C) + 0.85}] $yLo [expr {$c(C) + 0.85}] $yLink
        trim_via v1 [expr {$c(C) + 0.85}] $yLink
    } else {
        # Drive the APPLYB bus from the APPLY inverter
        trim_wire m1 0.3 $c(D) $yLink [expr {$c(C) + 0.16}] $yLink
        trim_via v12 $c(C) $yLink
        trim_via v1 $x(D,L) $yN
        trim_via v1 $x(D,L) $yP
        trim_wire m2 0.2 $x(D,L) $yP $x(D,L) $yB $c(Bc) $yB
        trim_via v2 $c(Bc) $yB

        # Route the HALF inverter output LOH
        trim_wire m2 0.2 $x(I,R) $yN $x(I,R) $yAp [expr {$c(C) + 0.85}] $yAp \
            [expr {$c(C) + 0.85}] $yLink
        trim_via v1 [expr {$c(C) + 0.85}] $yLink
    }
    return $yT
}

proc draw_trim_bank {} {
    global trim_unit out_dir
    set u $trim_unit
    set half [expr {$u / 2.0}]
    set px [expr {$u + 1.54}]
    set py [expr {$u + 3.0}]
    set xs 0.8
    set ay 53.8
    for {set f 0} {$f < 10} {incr f} {set cxs($f) [expr {$half + 0.2 + $px * $f}]}
    set vss_x [expr {$cxs(9) + 2.35}]
    set inp_x [expr {$vss_x + 0.95}]
    set edge [expr {$inp_x + 1.29}]
    set vdd_x [expr {$cxs(8) + 0.73}]

    # Generate the devices, then start from an empty cell
    foreach {kind w} {p 1.0 n 0.5 n 0.42 n 1.0} {trim_proto $kind $w}
    load trim_scratch
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 mim0 w $u l $u wmin $u lmin $u
    set mimcell [instance list celldef mim0]
    select cell mim0
    delete
    load trim_bank
    box values -100um -100um 200um 200um
    select area
    delete
    erase *

    # Draw one logic strip per trim bit and one for HALF
    set nets {BH B0 B1 B2 B3 B4}
    set drops {}
    foreach f {6 6 7 7 7 8} dx {0.71 1.41 -0.73 0.72 1.42 -0.72} {lappend drops [expr {$cxs($f) + $dx}]}
    set drivers {0.42 0.42 0.42 0.42 0.5 1.0}
    set inputs {HALF T0 T1 T2 T3 T4}
    foreach net $nets drop $drops wd $drivers input $inputs k {0 1 2 3 4 5} {
        set kind [expr {$k == 0 ? "half" : "bit"}]
        set pin_y($input) [trim_strip $kind $xs [expr {8.0 * $k}] $wd $drop $vdd_x $vss_x]
        set track_y($net) [expr {48.0 + 0.7 * $k}]
        trim_wire m3 0.4 $drop [expr {8.0 * $k + 1.2}] $drop $track_y($net)
        trim_via v2 $drop $track_y($net)
        set track_x($net) [list $drop]
    }

    # Run the vertical buses over the strips
    trim_wire m3 0.4 [expr {$xs + 2.8}] 1.2 [expr {$xs + 2.8}] 42.66
    trim_wire m3 0.4 [expr {$xs + 5.6}] 2.66 [expr {$xs + 5.6}] 42.66
    trim_wire m3 0.4 [expr {$xs + 10.02}] 1.7 [expr {$xs + 10.02}] 41.7
    trim_wire m3 0.4 $vdd_x 6.74 $vdd_x 46.74

    # Place 8 x 4 trim units inside a ring of dummies
    set plan {
        B4 B3 B4 B2 B2 B4 B3 B4
        B4 B3 B4 BH B1 B4 B3 B4
        B4 B3 B4 B1 B0 B4 B3 B4
        B4 B3 B4 B2 B2 B4 B3 B4
    }
    set offsets {B4 0 B3 0 B2 -0.51 B1 0 BH 0.51 B0 0.51}
    for {set g 0} {$g < 6} {incr g} {
        for {set f 0} {$f < 10} {incr f} {
            set cx [expr {$half + 0.2 + $px * $f}]
            set cy [expr {$ay + $half + 0.2 + $py * $g}]
            set cxs($f) $cx
            set cys($g) $cy
            box values [trim_um [expr {$cx - $half - 0.2}]] [trim_um [expr {$cy - $half - 0.2}]] \
                [trim_um [expr {$cx - $half - 0.2}]] [trim_um [expr {$cy - $half - 0.2}]]
            getcell $mimcell 270
            if {$f == 0 || $f == 9 || $g == 0 || $g == 5} {
                # Tie the dummy top plate to its own bottom plate
                trim_wire m4 0.6 $cx $cy $cx [expr {$cy + $half + 1.35}]
                continue
            }
            set net [lindex $plan [expr {(4 - $g) * 8 + $f - 1}]]
            set x [expr {$cx + [dict get $offsets $net]}]
            set yv [expr {$cy + $half + 0.34}]
            trim_via v2 $x $yv
            set line($f,$net) $yv
        }
    }

    # Run bottom plate lines down to the collector tracks
    foreach key [array names line] {
        lassign [split $key ,] f net
        set x0 [expr {$cxs($f) + [dict get $offsets $net]}]
        set x1 [expr {$cxs($f) + 1.667 * [dict get $offsets $net]}]
        trim_wire m2 0.2 $x0 $line($key) $x0 [expr {$ay - 0.8}] $x1 [expr {$ay - 0.8}] $x1 [expr {$ay - 1.6}]
        trim_via v2 $x1 [expr {$ay - 1.6}]
        trim_wire m3 0.4 $x1 [expr {$ay - 1.6}] $x1 $track_y($net)
        trim_via v2 $x1 $track_y($net)
        lappend track_x($net) $x1
    }
    foreach net $nets {
        set xs_net [lsort -real $track_x($net)]
        trim_wire m2 0.3 [lindex $xs_net 0] $track_y($net) [lindex $xs_net end] $track_y($net)
    }

    # Join the dummy ring on metal4, open on the right for INP
    trim_wire m4 0.6 $cxs(0) $cys(0) $cxs(9) $cys(0)
    trim_wire m4 0.6 $cxs(0) $cys(5) $cxs(9) $cys(5)
    trim_wire m4 0.6 $cxs(0) $cys(0) $cxs(0) $cys(5)
    trim_wire m4 0.6 $cxs(9) $cys(0) $cxs(9) $cys(2)
    trim_wire m4 0.6 $cxs(9) $cys(3) $cxs(9) $cys(5)
    trim_wire m4 0.6 $cxs(9) $cys(4) $vss_x $cys(4)
    trim_via v3 $vss_x $cys(4)
    trim_wire m3 0.4 $vss_x 0.24 $vss_x $cys(4)

    # Join the top plates by row strips and a spine to the exit
    set spine [expr {$cxs(8) + $px / 2}]
    set inp_y [expr {$cys(2) + $half + ($py - $u) / 2 + 0.9}]
    for {set g 1} {$g <= 4} {incr g} {
        trim_wire m4 0.6 [expr {$cxs(1) - 0.15}] $cys($g) $spine $cys($g)
    }
    trim_wire m4 0.5 $spine $cys(1) $spine $cys(4)
    trim_wire m4 0.5 $spine $inp_y $inp_x $inp_y
    trim_via v3 $inp_x $inp_y
    trim_pad m3 $inp_x $inp_y 0.6
    trim_via v2 $inp_x $inp_y

    # Draw the pins on the right edge
    trim_pin INP $inp_x $inp_y $edge
    foreach input {T4 T3 T2 T1 T0} {
        trim_pin $input [expr {$xs + 0.7}] $pin_y($input) $edge
    }
    set apply_y 7.49
    trim_via v2 [expr {$xs + 5.6}] $apply_y
    trim_pin APPLY [expr {$xs + 5.6}] $apply_y $edge
    trim_pin HALF [expr {$xs + 0.7}] $pin_y(HALF) $edge
    set vref_y 15.49
    trim_via v2 [expr {$xs + 10.02}] $vref_y
    trim_pin VREF2 [expr {$xs + 10.02}] $vref_y $edge
    set vdd_y 23.49
    trim_via v2 $vdd_x $vdd_y
    trim_pin VDD $vdd_x $vdd_y $edge
    set vss_y [expr {$inp_y - 1.0}]
    trim_via v2 $vss_x $vss_y
    trim_pin VSS $vss_x $vss_y $edge

    # Save the cell and its devices
    select top cell
    set bb [select bbox]
    select clear
    puts "trim_bank bbox (um): [lmap v $bb {expr {$v * 0.005}}]"
    file mkdir $out_dir
    cd $out_dir
    global trim_protos
    set cells [list trim_bank $mimcell]
    foreach key [array names trim_protos] {lappend cells [lindex $trim_protos($key) 0]}
    writeall force {*}$cells
    set pins {}
    foreach name {INP T4 T3 T2 T1 T0 APPLY HALF VREF2 VDD VSS} \
        y [list $inp_y $pin_y(T4) $pin_y(T3) $pin_y(T2) $pin_y(T1) $pin_y(T0) $apply_y $pin_y(HALF) $vref_y $vdd_y $vss_y] {
        lappend pins $name [expr {round($y * 1000) / 1000.0}]
    }
    return $pins
}

# Slice assembly

# pins of each block on the slice's nets
set nets(aux_array) {TOP ATOP RST ARST U3 U3 U2 U2 U1 U1 U0 U0 D3 D3 D2 D2 D1 D1 D0 D0 VCM VCM VREF2 VREF2 VDD VDD VSS VSS}
set nets(hold) {H H RST HRST VCM VCM VDD VDD VSS VSS}
set nets(mux) {OUT INN IN_H H IN_U IN_U IN_D IN_D S_H SH S_U SU S_D SD VCM VCM VDD VDD VSS VSS}
set nets(comparator) {INP GATEP INN INN CLKC CLKC OUTP OUTP OUTN OUTN VDD VDD VSS VSS}
set nets(gate_match) {OUT GATEP IN INP VCM VCM VDD VDD VSS VSS}
set nets(trim_bank) {INP INP T4 T4 T3 T3 T2 T2 T1 T1 T0 T0 APPLY APPLY HALF HALF VREF2 VREF2 VDD VDD VSS VSS}

# Nets with pins on more than one block run on vertical metal3 tracks beside the stack, with
# VSS tracks between the input nodes and their neighbours. The comparator's two inputs have
# their own short tracks right beside the comparator column, to keep the auxiliary node light.
# A net with one pin ends in a port on its own metal2 stub just past its block.
set inputs {VSS GATEP VSS INN VSS}
set tracks {VSS H VSS INP VSS VCM VREF2 VDD}
set track_pitch 1.2
set track_width 0.6
set stack_gap 3.0

# Give each net of a list its track, one pitch apart from x
proc place_tracks {nets x} {
    global track_pitch
    set xs {}
    foreach net $nets {
        dict lappend xs $net $x
        set x [expr {$x + $track_pitch}]
    }
    return $xs
}

# Paint the tracks of each net over its pins, or from low to high for the nets in full
proc run_tracks {xs spans full low high} {
    global track_width
    dict for {net columns} $xs {
        if {$net in $full} {
            set from $low
            set to $high
        } else {
            set from [expr {[tcl::mathfunc::min {*}[dict get $spans $net]] - 0.5}]
            set to [expr {[tcl::mathfunc::max {*}[dict get $spans $net]] + 0.5}]
        }
        foreach xt $columns {
            comp_box metal3 $xt $from [expr {$xt + $track_width}] $to
        }
    }
}

proc label_port {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

proc block_height {block} {
    load $block
    select top cell
    set height [expr {[lindex [box values] 3] / 200.0}]
    load slice
    return $height
}

# height of a block's pin in the slice
proc pin_y {block pin} {
    global pins origin flipped
    set local [dict get $pins($block) $pin]
    if {[info exists flipped($block)]} { set local [expr {$flipped($block) - $local}] }
    return [expr {$origin($block) + $local}]
}

proc draw_slice {} {
    global nets inputs tracks track_pitch track_width stack_gap out_dir pins origin flipped

    # stack the blocks from the auxiliary array up to the trim bank
    file delete -force $out_dir/slice.mag
    load slice -force
    box values 0 0 0 0
    set y 0
    set stack_width 0
    foreach block {aux_array hold mux gate_match comparator trim_bank} {
        set height [block_height $block]

        # The comparator is upside down, so that its inputs face the OUT pins of gate_match and
        # the mux below it, and its clock and outputs face the trim bank's control lines.
        if {$block eq "comparator"} {
            set use [getcell $block v child 0 0 parent 0 [expr {$y + $height}]um]
            set flipped($block) $height
        } else {
            set use [getcell $block child 0 0 parent 0 ${y}um]
        }
        select cell $use
        set edge($block) [expr {[lindex [box values] 2] / 200.0}]
        set origin($block) $y
        set stack_width [expr {max($stack_width, $edge($block))}]
        set y [expr {$y + $height + $stack_gap}]
    }
    set top [expr {$y - $stack_gap}]

    # place the tracks
    set column {mux gate_match comparator}
    set input_x [place_tracks $inputs [expr {max($edge(mux), $edge(gate_match), $edge(comparator)) + 2.0}]]
    set track_x [place_tracks $tracks [expr {$stack_width + 2.0}]]
    set x [expr {$stack_width + 2.0 + [llength $tracks] * $track_pitch}]
    set column_low $origin(mux)
    set column_high [expr {$origin(comparator) + $flipped(comparator)}]

    # draw each pin's stub to its track, or its port just past the block
    foreach block [array names origin] {
        foreach {pin local} $pins($block) {
            set net [dict get $nets($block) $pin]
            set yc [pin_y $block $pin]
            set y0 [expr {$yc - 0.25}]
            set y1 [expr {$yc + 0.25}]
            set x0 [expr {$edge($block) - 0.1}]
            if {$net in {GATEP INN}} {
                set xt [lindex [dict get $input_x $net] 0]
                dict lappend input_span $net $yc
            } elseif {[dict exists $track_x $net]} {
                set xt [lindex [dict get $track_x $net] 0]
                dict lappend span $net $yc
            } else {
                comp_box metal2 $x0 $y0 [expr {$edge($block) + 1.0}] $y1
                label_port $net metal2 [expr {$edge($block) + 0.5}] $y0 [expr {$edge($block) + 1.0}] $y1
                continue
            }
            comp_box metal2 $x0 $y0 [expr {$xt + $track_width}] $y1
            set cuts [list $xt]

            # tie the input shields to every VSS stub that crosses them
            if {$net eq "VSS" && $block in $column} { lappend cuts {*}[dict get $input_x VSS] }
            foreach xc $cuts {
                comp_box via2 [expr {$xc + 0.1}] [expr {$y0 + 0.1}] [expr {$xc + $track_width - 0.1}] [expr {$y1 - 0.1}]
            }
        }
    }

    # Extend the shorter of the two comparator input runs past its far pin, so that GATEP
    # and INN carry the same track.
    set runs {}
    foreach net {INN GATEP} {
        set ys [dict get $input_span $net]
        lappend runs [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
    }
    set short [expr {[lindex $runs 0] < [lindex $runs 1] ? "INN" : "GATEP"}]
    set extra [expr {abs([lindex $runs 0] - [lindex $runs 1])}]
    dict lappend input_span $short [expr {[tcl::mathfunc::min {*}[dict get $input_span $short]] - $extra}]

    # run the input tracks with their shields over the whole column, and the others with the
    # supplies over the whole stack
    run_tracks $input_x $input_span {VSS} $column_low $column_high
    run_tracks $track_x $span {VSS VDD} -1.5 [expr {$top + 1.5}]
    foreach net {INP VCM VREF2 VDD VSS} {
        set xt [lindex [dict get $track_x $net] 0]
        set high [expr {$net in {VSS VDD} ? $top + 1.5 : [tcl::mathfunc::max {*}[dict get $span $net]] + 0.5}]
        label_port $net metal3 $xt [expr {$high - 0.6}] [expr {$xt + $track_width}] $high
    }

    # join the VSS tracks on metal4 across the top and the bottom
    set xs [dict get $track_x VSS]
    foreach y_end [list -1.5 [expr {$top + 0.5}]] {
        comp_box metal4 [lindex $xs 0] $y_end [expr {[lindex $xs end] + $track_width}] [expr {$y_end + 1.0}]
        foreach xt $xs {
            comp_box via3 [expr {$xt + 0.1}] [expr {$y_end + 0.1}] [expr {$xt + $track_width - 0.1}] [expr {$y_end + 0.9}]
        }
    }
    save $out_dir/slice
    puts "slice: drawn, [format %.1f [expr {$x + 1.0}]] um by [format %.1f [expr {$top + 3.0}]] um"
}

# draw the six cells and the slice
foreach block {aux_array hold mux comparator gate_match trim_bank} {
    set pins($block) [draw_$block]
}
cd $out_dir
draw_slice
quit -noprompt
