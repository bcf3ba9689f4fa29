set pdk $::env(PDK_ROOT)/sky130A
set stdcells $pdk/libs.ref/sky130_fd_sc_hd/mag
file mkdir build/layout
cd build/layout

# start clean, because load would read a stale stage_full.mag
foreach file [glob -nocomplain *.mag] {file delete $file}
addpath $stdcells
load stage_full

# devices as in the leaf schematics: type, total width, length, fingers
set size(ota_input)      {nl 32 0.5 4}
set size(ota_cascode_n)  {n 100 0.75 10}
set size(ota_cascode_p)  {p 50 0.5 5}
set size(ota_load)       {p 50 0.5 5}
set size(ota_tail)       {n 40 0.5 40}
set size(cmfb_n)         {nl 0.42 0.15 1}
set size(cmfb_p)         {pl 0.42 0.35 1}
set size(preset_out_n)   {nl 4 0.15 1}
set size(preset_out_p)   {pl 4 0.35 1}
set size(preset_in_n)    {nl 1 0.15 1}
set size(preset_in_p)    {pl 1 0.35 1}
set size(sample_n)       {nl 32 0.15 4}
set size(sample_p)       {pl 60 0.35 8}
# The auto-zero switch joins a top plate to an output, and the strips of
# its two sides couple them in parallel with Cf: 2 fF cost 0.5 % of the gain
# of two. Its strips stay on local interconnect and contact 40 % of each
# finger, which leaves about 0.3 fF and adds some diffusion resistance that
# a capacitance-only extraction does not show.
set size(reset_n)        {nl 12 0.15 2 li 40}
set size(ref_n)          {nl 8 0.15 2}
set size(ref_p)          {pl 16 0.35 2}
set size(cmp_input)      {nl 8 0.5 4}
set size(cmp_ref)        {nl 4 0.5 2}
set size(cmp_tail)       {n 2 1 1}
set size(cmp_tail_ref)   {n 1.2 1 1}
set size(cmp_latch_n)    {n 2 0.15 1}
set size(cmp_latch_p)    {p 2 0.15 1}
set size(cmp_reset)      {ph 1 0.15 1}
set size(cmp_inv_p)      {ph 1 0.15 1}
set size(cmp_inv_n)      {n 0.5 0.15 1}
set size(cmp_sr_p)       {p 2 0.15 1}
set size(cmp_sr_n)       {n 1 0.15 1}

# the input pair is split into single-finger units for the interdigitated row
set input_units 4
set cap_unit {10 10}
set cap_cmfb {7 7}

set devtype(n)  sky130_fd_pr__nfet_01v8
set devtype(nl) sky130_fd_pr__nfet_01v8_lvt
set devtype(p)  sky130_fd_pr__pfet_01v8
set devtype(pl) sky130_fd_pr__pfet_01v8_lvt
set devtype(ph) sky130_fd_pr__pfet_01v8_hvt

# grid and drawing helpers, all in um
proc grid {v} {expr {round($v * 200) / 200.0}}
proc um {v} {return "[format %.3f [grid $v]]um"}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc center_rect {layer x y half_w half_h} {
    rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# via1 whose metal reaches 0.085 um past the cut above and below
proc via1 {x y} {
    center_rect metal1 $x $y 0.13 0.19
    center_rect metal2 $x $y 0.13 0.19
    center_rect via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    center_rect metal2 $x $y 0.14 0.185
    center_rect metal3 $x $y 0.165 0.165
    center_rect via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    center_rect metal3 $x $y 0.165 0.165
    center_rect metal4 $x $y 0.17 0.17
    center_rect via3 $x $y 0.16 0.16
}

# rectangles of some layers of a cell file, in um
proc mag_rects {file layers} {
    set result [dict create]
    set layer ""
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lsearch $layers $layer] < 0} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend result $layer [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $handle
    return $result
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# size of a generated cell, and the offset of its origin from the lower-left
# corner that placement moves
proc generated_frame {instance} {
    set def [instance list celldef $instance]
    if {![file exists $def.mag]} {writeall force $def}
    load $def
    select top cell
    lassign [box values] x1 y1 x2 y2
    load stage_full
    set width [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    return [list $def $width $height [expr {-$x1 / 200.0}] [expr {-$y1 / 200.0}]]
}

set items [dict create]

# each generated cell starts on its own spot, because Magic refuses two
# equal instances on one place
set generated 0
proc generation_site {} {
    global generated
    incr generated
    set x [expr {($generated % 40) * 60.0}]
    set y [expr {-1000.0 - ($generated / 40) * 60.0}]
    box values [um $x] [um $y] [um $x] [um $y]
}

# transistor with its fingers strapped: gate up from the left ring, even
# diffusion strips (a) up from the top, odd strips (b) and the ring down
proc mos {name size gate a b bulk} {
    global devtype items
    lassign $size kind w l nf strip_layer coverage
    if {$coverage eq ""} {set coverage 100}
    if {$nf > 1 && $w / $nf * $coverage / 100.0 < 0.9} {error "$name: contacts too short to strap"}
    set vias [expr {$strip_layer eq "li" ? 0 : 100}]
    generation_site
    magic::gencell sky130::$devtype($kind) $name w [expr {double($w) / $nf}] l $l nf $nf \
        guard 1 viagr 100 viasrc $vias viadrn $vias diffcov $coverage
    lassign [generated_frame $name] def width height ox oy
    if {[string index $kind 0] eq "n"} {
        set diffc ndiffc; set tap psubdiffcont
    } else {
        set diffc pdiffc; set tap nsubdiffcont
    }
    set geometry [mag_rects $def.mag [list $diffc polycont $tap]]
    set strips [lsort -real -index 0 [lmap r [dict get $geometry $diffc] {
        lassign $r x1 y1 x2 y2
        list [expr {($x1 + $x2) / 2}] [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]
    }]]
    set taps [lsort -real -index 0 [dict get $geometry $tap]]
    lassign [lindex $taps 0] lx1 - lx2
    lassign [lindex $taps end] rx1 ry1 rx2
    set left [expr {($lx1 + $lx2) / 2}]
    set right [expr {($rx1 + $rx2) / 2}]
    set top_pads {}; set bottom_pads {}
    foreach r [dict get $geometry polycont] {
        lassign $r x1 y1 x2 y2
        set pad [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        if {[lindex $pad 1] > 0} {lappend top_pads $pad} else {lappend bottom_pads $pad}
    }

    set paint {}
    set pinlist {}

    # gate strap, out to the left ring
    set top_y [lindex $top_pads 0 1]
    set top_x [tcl::mathfunc::max {*}[lmap p $top_pads {lindex $p 0}]]
    lappend paint [list metal1 [expr {$left - 0.115}] [expr {$top_y - 0.115}] $top_x [expr {$top_y + 0.115}]]
    # The poly of each finger joins its top and bottom pads, so the join over
    # the left ring, which runs beside the first strip, is drawn only where
    # fingers alternate. Other bottom pads get a short strap for metal1 area.
    if {[llength $bottom_pads]} {
        set low_y [lindex $bottom_pads 0 1]
        set bottom_xs [lmap p $bottom_pads {lindex $p 0}]
        set bottom_x1 [expr {[tcl::mathfunc::min {*}$bottom_xs] - 0.2}]
        set bottom_x2 [expr {[tcl::mathfunc::max {*}$bottom_xs] + 0.2}]
        if {[llength $top_pads] < $nf} {
            set bottom_x1 [expr {$left - 0.115}]
            lappend paint [list metal1 $bottom_x1 [expr {$low_y - 0.115}] [expr {$left + 0.115}] [expr {$top_y + 0.115}]]
        }
        lappend paint [list metal1 $bottom_x1 [expr {$low_y - 0.115}] $bottom_x2 [expr {$low_y + 0.115}]]
    }
    lappend paint [list via1 $left $top_y]
    lappend pinlist [list $gate $left $top_y up]

    # source and drain straps on metal2
    set even {}; set odd {}
    for {set i 0} {$i < [llength $strips]} {incr i} {
        if {$i % 2} {lappend odd [lindex $strips $i]} else {lappend even [lindex $strips $i]}
    }
    foreach strip $even {
        lassign $strip x y1 y2
        if {$strip_layer eq "li"} {lappend paint [list viali $x [expr {$y2 - 0.19}]]}
        lappend paint [list via1 $x [expr {$y2 - 0.19}]]
    }
    foreach strip $odd {
        lassign $strip x y1 y2
        if {$strip_layer eq "li"} {lappend paint [list viali $x [expr {$y1 + 0.19}]]}
        lappend paint [list via1 $x [expr {$y1 + 0.19}]]
    }
    lassign [lindex $even 0] first_x - even_top
    lassign [lindex $even end] last_x
    lappend paint [list metal2 [expr {$first_x - 0.13}] [expr {$even_top - 0.38}] [expr {$last_x + 0.13}] $even_top]
    lappend pinlist [list $a $last_x [expr {$even_top - 0.19}] up]
    lassign [lindex $odd 0] first_x odd_bottom
    lassign [lindex $odd end] last_x
    lappend paint [list metal2 [expr {$first_x - 0.13}] $odd_bottom [expr {$last_x + 0.13}] [expr {$odd_bottom + 0.38}]]
    lappend pinlist [list $b $first_x [expr {$odd_bottom + 0.19}] down]

    # body tie from the right ring
    lappend paint [list via1 $right [expr {$ry1 + 0.19}]]
    lappend pinlist [list $bulk $right [expr {$ry1 + 0.19}] down]

    dict set items $name [dict create kind mos width $width height $height ox $ox oy $oy \
        paint $paint pins $pinlist]
}

# MIM unit: top plate to metal2 through a metal4 tab below the plate, whose
# landing keeps 1.34 um from the capacitor and 1.2 um from the plate,
# bottom plate to metal2 under its free edge; a dummy shorts both to bulk
proc mim {name size top bottom {dummy 0}} {
    global items
    lassign $size w l
    generation_site
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    lassign [generated_frame $name] def width height ox oy
    set geometry [mag_rects $def.mag {metal3 mimcap metal4}]
    lassign [bounds [dict get $geometry metal3]] m3x1 m3y1 m3x2 m3y2
    lassign [bounds [dict get $geometry mimcap]] cx1 cy1 cx2 cy2
    set plate {}; set contact {}
    foreach r [dict get $geometry metal4] {
        if {[lindex $r 0] < $cx2} {lappend plate $r} else {lappend contact $r}
    }
    lassign [bounds $plate] tx1 ty1 tx2 ty2
    lassign [bounds $contact] bx1 by1 bx2 by2
    set paint {}
    set pinlist {}
    set bottom_x [expr {($cx2 + $bx1) / 2}]
    set bottom_y [expr {$m3y1 + 0.45}]
    if {$dummy} {
        lappend paint [list metal4 [expr {$tx2 - 0.3}] -1.0 [expr {$bx1 + 0.3}] 1.0]
    } else {
        set tab_x [expr {$tx1 + 1.0}]
        set tab_y [expr {$m3y1 - 1.7}]
        lappend paint [list metal4 [expr {$tab_x - 0.5}] [expr {$tab_y - 0.3}] [expr {$tab_x + 0.5}] [expr {$ty1 + 0.5}]]
        lappend paint [list metal3 [expr {$tab_x - 0.3}] [expr {$tab_y - 0.3}] [expr {$tab_x + 0.3}] [expr {$tab_y + 0.3}]]
        lappend paint [list via3 $tab_x $tab_y]
        lappend paint [list via2 $tab_x $tab_y]
        lappend pinlist [list $top $tab_x $tab_y down]
    }
    if {$bottom ne ""} {
        lappend paint [list via2 $bottom_x $bottom_y]
        lappend pinlist [list $bottom $bottom_x $bottom_y down]
    }
    dict set items $name [dict create kind mim width $width height $height ox $ox oy $oy \
        paint $paint pins $pinlist plate [list $m3x1 $m3y1 $m3x2 $m3y2]]
}

# kit standard cell; pins come from the cell's own labels
proc stdcell {name cell connections} {
    global items stdcells
    set geometry [dict create]
    set handle [open $stdcells/$cell.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^flabel locali \S+ (\S+) (\S+) (\S+) (\S+) .* (\S+)$} $line -> x1 y1 x2 y2 pin]} {
            dict lappend geometry $pin [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
        }
        if {[regexp {string FIXED_BBOX 0 0 (\S+) (\S+)} $line -> fx fy]} {
            set width [expr {$fx / 200.0}]; set height [expr {$fy / 200.0}]
        }
    }
    close $handle
    set paint {}
    set pinlist {}
    foreach {pin net direction} $connections {
        if {$pin eq "VPWR"} {
            lappend paint [list via1 [expr {$width / 2}] $height]
            lappend pinlist [list $net [expr {$width / 2}] $height up]
            continue
        }
        if {$pin eq "VGND"} {
            lappend paint [list via1 [expr {$width / 2}] 0]
            lappend pinlist [list $net [expr {$width / 2}] 0 down]
            continue
        }
        set best {}
        foreach spot [dict get $geometry $pin] {
            if {$best eq "" || abs([lindex $spot 1] - 1.36) < abs([lindex $best 1] - 1.36)} {set best $spot}
        }
        lassign $best x y
        # keep the via clear of the supply rails
        set via_y [expr {min(max($y, 0.62), 2.10)}]
        lappend paint [list viali $x $y]
        lappend paint [list metal1 [expr {$x - 0.145}] [expr {min($y, $via_y) - 0.115}] \
            [expr {$x + 0.145}] [expr {max($y, $via_y) + 0.115}]]
        lappend paint [list via1 $x $via_y]
        lappend pinlist [list $net $x $via_y $direction]
    }
    dict set items $name [dict create kind std cell $cell width $width height $height ox 0 oy 0 \
        paint $paint pins $pinlist]
}

# cap array: one row of eight units ringed by dummies; each side is a
# common-centroid Cs Cf Cf Cs group, and the N side is the P side mirrored
set cap_columns 10
set cap_pitch_x 13.2
set cap_pitch_y 14.0
set core {
    csp1 xp bcsp  cfp1 xp bcfp  cfp2 xp bcfp  csp2 xp bcsp
    csn2 xn bcsn  cfn2 xn bcfn  cfn1 xn bcfn  csn1 xn bcsn
}
set mirrored {}
set column 1
foreach {unit top bottom} $core {
    mim x$unit $cap_unit $top $bottom
    set capsite(x$unit) [list $column 1]
    incr column
}
for {set column 0} {$column < $cap_columns} {incr column} {
    foreach row {0 2} {
        set bottom [expr {$row == 0 && ($column == 0 || $column == $cap_columns - 1) ? "vssa" : ""}]
        mim dummy_${row}_$column $cap_unit "" $bottom 1
        set capsite(dummy_${row}_$column) [list $column $row]
    }
}
foreach column [list 0 [expr {$cap_columns - 1}]] {
    mim dummy_1_$column $cap_unit "" "" 1
    set capsite(dummy_1_$column) [list $column 1]
}
foreach name [array names capsite] {
    if {[lindex $capsite($name) 0] >= $cap_columns / 2} {lappend mirrored $name}
}

# CMFB capacitors of the OTA, placed at the ends of the CMFB switch row;
# the refresh capacitors are as large as the main ones
mim xota_xc3 $cap_cmfb ota_bp ota_ap
mim xota_xc1 $cap_cmfb cmfb voutp
mim xota_xc2 $cap_cmfb cmfb voutn
mim xota_xc4 $cap_cmfb ota_bn ota_an
lappend mirrored xota_xc2 xota_xc4

proc transmission_gate {name size_n size_p a b on on_b} {
    global size
    mos ${name}_n $size($size_n) $on $a $b vssa
    mos ${name}_p $size($size_p) $on_b $a $b vdda
}

# input row under the array: the pair interdigitated between two dummies,
# with the auto-zero and preset switches of each input beside it. Every
# device on xp or xn takes it from its upper side, so both nets stay in the
# first channel.
lassign $size(ota_input) input_kind input_w input_l
set unit_size [list $input_kind [expr {double($input_w) / $input_units}] $input_l 1]
mos xota_xmp17 $size(preset_in_p) preset_b xp vcm vdda
mos xota_xmn17 $size(preset_in_n) preset xp vcm vssa
mos xazp $size(reset_n) pse xp voutp vssa
mos xota_dummy_left $unit_size vssa vssa vssa vssa
set row_input {xota_xmp17 xota_xmn17 xazp xota_dummy_left}
# The source goes up beside the gate strap and the drain down, because a
# drain beside the gate strap coupled xp to ota_dp, which moves with the output.
for {set i 1} {$i <= $input_units} {incr i} {
    mos xota_xm1_$i $unit_size xn ota_tail ota_dn vssa
    mos xota_xm2_$i $unit_size xp ota_tail ota_dp vssa
    lappend row_input xota_xm1_$i xota_xm2_$i
    if {$i > $input_units / 2} {lappend mirrored xota_xm1_$i xota_xm2_$i}
}
mos xota_dummy_right $unit_size vssa vssa vssa vssa
mos xazn $size(reset_n) pse xn voutn vssa
mos xota_xmn16 $size(preset_in_n) preset xn vcm vssa
mos xota_xmp16 $size(preset_in_p) preset_b xn vcm vdda
lappend row_input xota_dummy_right xazn xota_xmn16 xota_xmp16
lappend mirrored xota_dummy_right xazn xota_xmn16 xota_xmp16

# switch sets, P side then its mirror image
set switches {
    xsscp  sample vinp  bcsp  ps   ps_b
    xsscfp sample vinp  bcfp  ps   ps_b
    xflp   sample bcfp  voutp pa   pa_b
    xrpp   ref    bcsp  vrefp selp selp_b
    xrp0   ref    bcsp  vcm   sel0 sel0_b
    xrpn   ref    bcsp  vrefn seln seln_b
    xrnn   ref    bcsn  vrefp seln seln_b
    xrn0   ref    bcsn  vcm   sel0 sel0_b
    xrnp   ref    bcsn  vrefn selp selp_b
    xfln   sample bcfn  voutn pa   pa_b
    xsscfn sample vinn  bcfn  ps   ps_b
    xsscn  sample vinn  bcsn  ps   ps_b
}
set row_switch_p {}
set row_switch_n {}
set half_set [expr {[llength $switches] / 12}]
foreach {name type a b on on_b} $switches {
    transmission_gate $name ${type}_n ${type}_p $a $b $on $on_b
    if {[llength $row_switch_n] >= $half_set} {lappend mirrored ${name}_n ${name}_p}
    lappend row_switch_n ${name}_n
    lappend row_switch_p ${name}_p
}

# OTA cascodes, tail and loads
mos xota_xm3 $size(ota_cascode_n) vbcn voutn ota_dn vssa
mos xota_xm11 $size(ota_tail) vbn ota_tail vssa vssa
mos xota_xm4 $size(ota_cascode_n) vbcn voutp ota_dp vssa
set row_ota_n {xota_xm3 xota_xm11 xota_xm4}

mos xota_xm9 $size(ota_load) cmfb ota_un vdda vdda
mos xota_xm7 $size(ota_load) vbp ota_un vdda vdda
mos xota_xm5 $size(ota_cascode_p) vbcp voutn ota_un vdda
mos xota_xm6 $size(ota_cascode_p) vbcp voutp ota_up vdda
mos xota_xm8 $size(ota_load) vbp ota_up vdda vdda
mos xota_xm10 $size(ota_load) cmfb ota_up vdda vdda
set row_ota_p {xota_xm9 xota_xm7 xota_xm5 xota_xm6 xota_xm8 xota_xm10}
lappend mirrored xota_xm4 xota_xm6 xota_xm8 xota_xm10

# switched-capacitor CMFB and output preset switches, in mirrored pairs
set cmfb_switches {
    1 cmfb ps ps_b ota_ap voutp
    2 cmfb ps ps_b ota_bp cmfb
    5 cmfb pa pa_b ota_ap vcm
    6 cmfb pa pa_b ota_bp vcmref
    9 cmfb preset preset_b ota_ap vcm
    10 cmfb preset preset_b ota_bp vcmref
    14 preset_out preset preset_b voutp vcm
    13 cmfb preset preset_b cmfb vcmref
    15 preset_out preset preset_b voutn vcm
    12 cmfb preset preset_b ota_bn vcmref
    11 cmfb preset preset_b ota_an vcm
    8 cmfb pa pa_b ota_bn vcmref
    7 cmfb pa pa_b ota_an vcm
    4 cmfb ps ps_b ota_bn cmfb
    3 cmfb ps ps_b ota_an voutn
}
set row_cmfb_n {xota_xc3 xota_xc1}
set row_cmfb_p {}
foreach {index type on on_b a b} $cmfb_switches {
    mos xota_xmn$index $size(${type}_n) $on $a $b vssa
    mos xota_xmp$index $size(${type}_p) $on_b $a $b vdda
    if {[llength $row_cmfb_p] > [llength $cmfb_switches] / 12} {
        lappend mirrored xota_xmn$index xota_xmp$index
    }
    lappend row_cmfb_n xota_xmn$index
    lappend row_cmfb_p xota_xmp$index
}
lappend row_cmfb_n xota_xc2 xota_xc4

# comparators at +Vref/4 and -Vref/4
set row_cmp_n {}
set row_cmp_p {}
foreach {instance refp out out_b} {xcmph vrefp h h_b xcmpl vrefn l l_b} {
    set p ${instance}_
    set devices [list \
        xm1   cmp_input    vinp  ${p}pp  ${p}s1 \
        xm2   cmp_input    vinn  ${p}pn  ${p}s2 \
        xm3   cmp_ref      vcm   ${p}pp  ${p}s3 \
        xm4   cmp_ref      $refp ${p}pn  ${p}s4 \
        xm5   cmp_tail     ps_b  ${p}s1  vssa \
        xm6   cmp_tail     ps_b  ${p}s2  vssa \
        xm7   cmp_tail_ref ps_b  ${p}s3  vssa \
        xm8   cmp_tail_ref ps_b  ${p}s4  vssa \
        xm9   cmp_latch_n  ${p}xn ${p}xp ${p}pp \
        xm10  cmp_latch_n  ${p}xp ${p}xn ${p}pn \
        xm18  cmp_inv_n    ${p}xp ${p}sp vssa \
        xm20  cmp_inv_n    ${p}xn ${p}sn vssa \
        xm23  cmp_sr_n     ${p}sn $out vssa \
        xm24  cmp_sr_n     $out_b $out vssa \
        xm27  cmp_sr_n     ${p}sp $out_b vssa \
        xm28  cmp_sr_n     $out $out_b vssa \
        xm11  cmp_latch_p  ${p}xn ${p}xp vdda \
        xm12  cmp_latch_p  ${p}xp ${p}xn vdda \
        xm13  cmp_reset    ps_b  ${p}xp vdda \
        xm14  cmp_reset    ps_b  ${p}xn vdda \
        xm15  cmp_reset    ps_b  ${p}pp vdda \
        xm16  cmp_reset    ps_b  ${p}pn vdda \
        xm17  cmp_inv_p    ${p}xp ${p}sp vdda \
        xm19  cmp_inv_p    ${p}xn ${p}sn vdda \
        xm21  cmp_sr_p     ${p}sn ${p}ap vdda \
        xm22  cmp_sr_p     $out_b $out ${p}ap \
        xm25  cmp_sr_p     ${p}sp ${p}an vdda \
        xm26  cmp_sr_p     $out $out_b ${p}an]
    foreach {name type gate a b} $devices {
        if {[string index $size($type) 0] eq "n"} {
            mos ${p}$name $size($type) $gate $a $b vssa
            lappend row_cmp_n ${p}$name
        } else {
            mos ${p}$name $size($type) $gate $a $b vdda
            lappend row_cmp_p ${p}$name
        }
    }
}

# decode: selp = pa.h, seln = pa.!l, sel0 = pa.l.!h
stdcell tap_left sky130_fd_sc_hd__tapvpwrvgnd_1 {VPWR vddd up VGND vssd down}
stdcell xdecp  sky130_fd_sc_hd__nor2_2  {A pa_b up B h_b down Y selp up}
stdcell xdecpb sky130_fd_sc_hd__nand2_2 {A h down B pa up Y selp_b up}
stdcell xdecn  sky130_fd_sc_hd__nor2_2  {A pa_b up B l down Y seln up}
stdcell xdecnb sky130_fd_sc_hd__nand2_2 {A l_b down B pa up Y seln_b up}
stdcell xdec0  sky130_fd_sc_hd__nor3_2  {A pa_b up B h down C l_b down Y sel0 up}
stdcell xdec0b sky130_fd_sc_hd__nand3_2 {A l down B h_b down C pa up Y sel0_b up}
stdcell tap_right sky130_fd_sc_hd__tapvpwrvgnd_1 {VPWR vddd up VGND vssd down}
set row_decode {tap_left xdecp xdecpb xdecn xdecnb xdec0 xdec0b tap_right}

# rows from top to bottom; a channel of metal3 tracks runs under each row
# The decode row lies between the reference switches and the comparators, its
# outputs wired up and its latch inputs down, because the select lines crossed
# the whole cell when it sat at the foot.
set rows [list caps $row_input $row_switch_p $row_switch_n $row_decode $row_cmp_n $row_cmp_p \
    $row_ota_n $row_ota_p $row_cmfb_p $row_cmfb_n]
set device_gap 1.4
set margin 1.0

# x placement, every row centred on one axis so that the mirrored halves
# see the same surroundings
set row_height {}
set row_width {}
set placed [dict create]
set row_index 0
foreach row $rows {
    set members {}
    if {$row eq "caps"} {
        foreach name [array names capsite] {
            lassign $capsite($name) column unit_row
            lappend members [list $name [expr {$column * $cap_pitch_x}] \
                [expr {2.5 + $unit_row * $cap_pitch_y}]]
        }
        set width [expr {($cap_columns - 1) * $cap_pitch_x + [dict get $items dummy_0_0 width]}]
        set height [expr {2.5 + 2 * $cap_pitch_y + [dict get $items dummy_2_0 height]}]
    } else {
        set x 0.0
        set height 0.0
        for {set i 0} {$i < [llength $row]} {incr i} {
            set name [lindex $row $i]
            set item [dict get $items $name]
            set next [lindex $row [expr {$i + 1}]]
            set gap [expr {[dict get $item kind] eq "std" ? 0.0 : $device_gap}]
            if {"mim" in [list [dict get $item kind] [expr {$next eq "" ? "" : [dict get $items $next kind]}]]} {
                set gap 3.0
            }
            set extent [dict get $item height]
            if {[dict get $item kind] eq "mim"} {
                # a capacitor in a transistor row keeps its tab landing and
                # 1.34 um to the tracks of both channels inside the row
                lappend members [list $name $x 2.5]
                set extent [expr {$extent + 3.5}]
            } else {
                lappend members [list $name $x 0.0]
            }
            set x [expr {$x + [dict get $item width] + $gap}]
            set width [expr {$x - $gap}]
            set height [expr {max($height, $extent)}]
        }
        if {[dict get $items [lindex $row 0] kind] eq "std"} {set height [expr {$height + 0.5}]}
    }
    foreach member $members {
        lassign $member name x y
        dict set placed $name [list $x $y $row_index]
        dict set rowof $name $row_index
    }
    lappend row_height $height
    lappend row_width $width
    incr row_index
}
set row_count [llength $rows]
set axis [expr {[tcl::mathfunc::max {*}$row_width] / 2}]
dict for {name place} $placed {
    lassign $place x y row
    set shift [expr {$axis - [lindex $row_width $row] / 2}]
    dict set placed $name [list [expr {$x + $shift}] $y $row]
}

# The top plates run on their own level in the middle of the first channel,
# which the stubs of no other net cross.
set through {xp xn}

# a mirrored item is flipped in place, about the middle of its own width
proc origin {name px} {
    global items mirrored
    set item [dict get $items $name]
    if {$name in $mirrored} {
        return [list [expr {$px + [dict get $item width] - [dict get $item ox]}] -1]
    }
    return [list [expr {$px + [dict get $item ox]}] 1]
}

# pins, in row coordinates
set pin_table {}
dict for {name item} $items {
    lassign [dict get $placed $name] px py
    set row [dict get $rowof $name]
    lassign [origin $name $px] x0 sense
    set y0 [expr {$py + [dict get $item oy]}]
    foreach pin [dict get $item pins] {
        lassign $pin net x y direction
        if {$net eq ""} continue
        set channel [expr {$direction eq "down" ? $row : $row - 1}]
        if {$net in $through} {
            set half middle
        } else {
            set half [expr {$direction eq "down" ? "upper" : "lower"}]
        }
        lappend pin_table [list $net [grid [expr {$x0 + $sense * $x}]] [expr {$y0 + $y}] $row $channel $half]
    }
}

# wide supplies
proc track_width {net} {
    if {[lsearch {vdda vssa vddd vssd} $net] >= 0} {return 1.0}
    return 0.4
}

# The top plates keep their distance from every other wire, because a
# coupling from xp or xn to an output adds to Cf and moves the gain of two.
# The outputs and inputs keep some, so that the next stage's clocks do not
# kick the residue as it is sampled.
proc clearance {net} {
    if {$net in {xp xn}} {return 4.0}
    if {$net in {voutp voutn vinp vinn}} {return 1.5}
    return 0.4
}

set right_edge 0.0
dict for {name item} $items {
    lassign [dict get $placed $name] px
    set right_edge [expr {max($right_edge, $px + [dict get $item width])}]
}

# half channels that each net needs
set net_keys [dict create]
set net_x [dict create]
foreach pin $pin_table {
    lassign $pin net x y row channel half
    if {$channel < 0} {error "pin of $net has no channel above row $row"}
    if {[list $channel $half] ni [expr {[dict exists $net_keys $net] ? [dict get $net_keys $net] : {}}]} {
        dict lappend net_keys $net [list $channel $half]
    }
    dict lappend net_x $net $x
}

# spines: one metal4 column for each net with more than one track, as near
# the middle of its pins as the spines of overlapping channels allow
set spine_x [dict create]
set spines {}
dict for {name item} $items {
    lassign [dict get $placed $name] px py row
    if {[dict get $item kind] ne "mim" || $row == 0} continue
    # no spine crosses a capacitor that sits in a transistor row
    lappend spines [list [expr {$px + [dict get $item width] / 2}] [expr {$row - 1}] $row \
        [expr {[dict get $item width] + 1.0}] capacitor]
}
set candidates {}
dict for {net keys} $net_keys {
    if {[llength $keys] < 2} continue
    set channels [lmap key $keys {lindex $key 0}]
    set low [tcl::mathfunc::min {*}$channels]
    set high [tcl::mathfunc::max {*}$channels]
    lappend candidates [list $net $low $high [expr {$high - $low}]]
}
foreach candidate [lsort -integer -decreasing -index 3 $candidates] {
    lassign $candidate net low high
    set xs [dict get $net_x $net]
    set goal [expr {round(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) * 5) / 10.0}]
    set width [expr {[track_width $net] * 1.5}]
    set free 0
    for {set step 0} {$step < 4000} {incr step} {
        set x [expr {$goal + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]
        if {$x < 1.0 || $x > $right_edge - 1.0} continue
        set free 1
        foreach spine $spines {
            lassign $spine other_x other_low other_high other_width other_net
            if {$other_high < $low || $other_low > $high} continue
            set gap [expr {max([clearance $net], [clearance $other_net])}]
            if {abs($x - $other_x) < ($width + $other_width) / 2 + $gap} {set free 0; break}
        }
        if {$free} break
    }
    if {!$free} {error "no room for the spine of $net"}
    dict set spine_x $net $x
    lappend spines [list $x $low $high $width $net]
}

# span of each track, out to its spine
set track_span [dict create]
foreach pin $pin_table {
    lassign $pin net x y row channel half
    set key [list $channel $half $net]
    if {![dict exists $track_span $key]} {
        set start [expr {[dict exists $spine_x $net] ? [dict get $spine_x $net] : $x}]
        dict set track_span $key [list $start $start]
    }
    lassign [dict get $track_span $key] low high
    dict set track_span $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# tracks whose spans leave room share a level
set track_level [dict create]
set level_width [dict create]
set level_clearance [dict create]
for {set channel 0} {$channel < $row_count} {incr channel} {
    foreach half {lower middle upper} {
        set keys [lsort -real -index 1 [lmap key [dict keys $track_span [list $channel $half *]] {
            list $key [lindex [dict get $track_span $key] 0]
        }]]
        set levels {}
        foreach key [lmap entry $keys {lindex $entry 0}] {
            set net [lindex $key 2]
            lassign [dict get $track_span $key] low high
            set chosen -1
            for {set level 0} {$level < [llength $levels]} {incr level} {
                set fits 1
                foreach span [lindex $levels $level] {
                    lassign $span other_low other_high other_net
                    set gap [expr {1.2 + max([clearance $net], [clearance $other_net])}]
                    if {$low < $other_high + $gap && $high > $other_low - $gap} {set fits 0; break}
                }
                if {$fits} {set chosen $level; break}
            }
            if {$chosen < 0} {
                set chosen [llength $levels]
                lappend levels {}
            }
            lset levels $chosen [concat [lindex $levels $chosen] [list [list $low $high $net]]]
            dict set track_level $key $chosen
            set level_key [list $channel $half $chosen]
            foreach {table value} [list level_width [track_width $net] level_clearance [clearance $net]] {
                if {![dict exists [set $table] $level_key] || [dict get [set $table] $level_key] < $value} {
                    dict set $table $level_key $value
                }
            }
        }
    }
}

# y of each row and level, from the bottom channel up
set y 0.0
set row_y [lrepeat $row_count 0]
set level_y [dict create]
for {set channel [expr {$row_count - 1}]} {$channel >= 0} {incr channel -1} {
    set cursor [expr {$y + $margin}]
    set previous ""
    foreach half {lower middle upper} {
        for {set level 0} {[dict exists $level_width [list $channel $half $level]]} {incr level} {
            set key [list $channel $half $level]
            set width [dict get $level_width $key]
            set clear [dict get $level_clearance $key]
            if {$previous ne ""} {set cursor [expr {$cursor + max($previous, $clear)}]}
            dict set level_y $key [expr {$cursor + $width / 2}]
            set cursor [expr {$cursor + $width}]
            set previous $clear
        }
        if {$previous ne ""} {set cursor [expr {$cursor + 0.6}]}
    }
    if {$previous eq ""} {set previous 0.0}
    set y [expr {$cursor + max($margin, $previous)}]
    lset row_y $channel $y
    set y [expr {$y + [lindex $row_height $channel]}]
}
set track_y [dict create]
set net_tracks [dict create]
dict for {key level} $track_level {
    lassign $key channel half net
    set ty [dict get $level_y [list $channel $half $level]]
    dict set track_y $key $ty
    dict lappend net_tracks $net $ty
}

# place and wire every item
dict for {name item} $items {
    lassign [dict get $placed $name] px py
    set row [dict get $rowof $name]
    set py [expr {$py + [lindex $row_y $row]}]
    dict set placed $name [list $px $py $row]
    if {[dict get $item kind] eq "std"} {
        box values [um $px] [um $py] [um $px] [um $py]
        getcell [dict get $item cell]
        continue
    }
    select cell $name
    move to [um $px] [um $py]
    if {$name in $mirrored} {sideways}
}
dict for {name item} $items {
    lassign [dict get $placed $name] px py
    lassign [origin $name $px] x0 sense
    set y0 [expr {$py + [dict get $item oy]}]
    foreach shape [dict get $item paint] {
        set layer [lindex $shape 0]
        if {[lsearch {via1 via2 via3} $layer] >= 0} {
            $layer [expr {$x0 + $sense * [lindex $shape 1]}] [expr {$y0 + [lindex $shape 2]}]
        } elseif {$layer eq "viali"} {
            center_rect viali [expr {$x0 + $sense * [lindex $shape 1]}] [expr {$y0 + [lindex $shape 2]}] 0.085 0.085
        } else {
            lassign $shape - x1 y1 x2 y2
            rect $layer [expr {$x0 + $sense * $x1}] [expr {$y0 + $y1}] [expr {$x0 + $sense * $x2}] [expr {$y0 + $y2}]
        }
    }
}

# dummy ring of the array held together on metal3
proc plate {name} {
    global items placed
    lassign [dict get $placed $name] px py
    set item [dict get $items $name]
    lassign [dict get $item plate] x1 y1 x2 y2
    lassign [origin $name $px] x0 sense
    set y0 [expr {$py + [dict get $item oy]}]
    set xs [lsort -real [list [expr {$x0 + $sense * $x1}] [expr {$x0 + $sense * $x2}]]]
    return [list [lindex $xs 0] [expr {$y0 + $y1}] [lindex $xs 1] [expr {$y0 + $y2}]]
}
foreach row {0 2} {
    for {set column 0} {$column < $cap_columns - 1} {incr column} {
        lassign [plate dummy_${row}_$column] - ay1 ax2 ay2
        lassign [plate dummy_${row}_[expr {$column + 1}]] bx1
        set middle [expr {($ay1 + $ay2) / 2}]
        rect metal3 $ax2 [expr {$middle - 1.0}] $bx1 [expr {$middle + 1.0}]
    }
}
foreach column [list 0 [expr {$cap_columns - 1}]] {
    foreach {lower upper} {0 1 1 2} {
        lassign [plate dummy_${lower}_$column] ax1 - ax2 ay2
        lassign [plate dummy_${upper}_$column] - by1
        set middle [expr {($ax1 + $ax2) / 2}]
        rect metal3 [expr {$middle - 1.0}] $ay2 [expr {$middle + 1.0}] $by1
    }
}

# the decode row sits on its own substrate, tied to vssd by the tap cells
lassign [dict get $placed tap_left] dx1 dy1
lassign [dict get $placed tap_right] dx2
set dx2 [expr {$dx2 + [dict get $items tap_right width]}]
rect isosub [expr {$dx1 - 0.5}] [expr {$dy1 - 0.5}] [expr {$dx2 + 0.5}] [expr {$dy1 + 3.3}]

# stubs on metal2 from each pin to its track
foreach pin $pin_table {
    lassign $pin net x y row channel half
    set y [expr {$y + [lindex $row_y $row]}]
    set ty [dict get $track_y [list $channel $half $net]]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
    via2 $x $ty
}

# tracks on metal3 and spines on metal4
dict for {key span} $track_span {
    lassign $key channel half net
    lassign $span low high
    set ty [dict get $track_y $key]
    if {[dict exists $spine_x $net]} {via3 [dict get $spine_x $net] $ty}
    set half_width [expr {[track_width $net] / 2}]
    rect metal3 [expr {$low - 0.3}] [expr {$ty - $half_width}] [expr {$high + 0.3}] [expr {$ty + $half_width}]
}
dict for {net sx} $spine_x {
    set ys [dict get $net_tracks $net]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set half_width [expr {[track_width $net] * 0.75}]
    rect metal4 [expr {$sx - $half_width}] [expr {$low - 0.3}] [expr {$sx + $half_width}] [expr {$high + 0.3}]
}

# ports, labelled on their spine or else on their track
set ports {vinp vinn voutp voutn vrefp vrefn vcm ps ps_b pse pse_b pa pa_b preset preset_b
    vbn vbcn vbcp vbp vcmref h l vdda vssa vddd vssd}
set unused 0
foreach net $ports {
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        set sy [tcl::mathfunc::max {*}[dict get $net_tracks $net]]
        box values [um [expr {$sx - 0.1}]] [um [expr {$sy - 0.1}]] [um [expr {$sx + 0.1}]] [um [expr {$sy + 0.1}]]
        label $net c metal4
    } elseif {[dict exists $net_tracks $net]} {
        foreach key [dict keys $track_span] {
            if {[lindex $key 2] eq $net} break
        }
        lassign [dict get $track_span $key] low
        set ty [dict get $track_y $key]
        box values [um $low] [um [expr {$ty - 0.1}]] [um [expr {$low + 0.2}]] [um [expr {$ty + 0.1}]]
        label $net c metal3
    } else {
        # a port that no device of this cut uses still gets its pin
        set y [expr {[lindex $row_y 0] - 2.0 * [incr unused]}]
        rect metal3 -3.0 [expr {$y - 0.2}] -2.0 [expr {$y + 0.2}]
        box values [um -2.6] [um [expr {$y - 0.1}]] [um -2.4] [um [expr {$y + 0.1}]]
        label $net c metal3
    }
    port make
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "stage_full: [format %.1f [expr {($x2 - $x1) / 200.0}]] um by [format %.1f [expr {($y2 - $y1) / 200.0}]] um"
writeall force
gds write stage_full.gds
quit -noprompt
