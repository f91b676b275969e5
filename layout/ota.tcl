set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file delete -force $out
file mkdir $out
cd $out

# sizes and nets from the schematic
set devices [dict create]
set fh [open [file join $root blocks ota.spice]]
foreach line [split [read $fh] \n] {
    set fields [regexp -all -inline {\S+} [string tolower $line]]
    set name [lindex $fields 0]
    set params [dict create ng 1]
    foreach field $fields {
        if {[regexp {^(\w+)=([0-9.]+)u?$} $field -> key value]} { dict set params $key $value }
    }
    if {$name eq ".subckt"} {
        set ports [lrange $fields 2 end]
    } elseif {[string match xm* $name]} {
        lassign $fields name d g s b model
        dict set devices $name [dict merge $params [dict create d $d g $g s $s b $b model $model]]
    } elseif {[lindex $fields 3] eq "cap_cmim"} {
        lassign $fields name top bottom
        dict set devices $name [dict merge $params [dict create top $top bottom $bottom model cap_cmim]]
    }
}
close $fh

# drawing helpers, microns
proc grid {value} { expr {round($value * 200) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via {layers x y {size 0.2}} {
    foreach layer $layers { rect $layer [expr {$x - $size/2}] [expr {$y - $size/2}] [expr {$x + $size/2}] [expr {$y + $size/2}] }
}

proc ring {diff cont x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect $cont [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    }
}

# one finger of a device, drawn once for each size; pins in microns from the cell origin
set cells [dict create]
proc unit {model w l} {
    global cells
    set key "$model $w $l"
    if {[dict exists $cells $key]} { return [dict get $cells $key] }
    box 0 0 0 0
    if {$model eq "cap_cmim"} {
        magic::gencell sg13g2::cap_cmim scratch w $w l $l
    } else {
        # narrow fingers get their gate contact further out, clear of the drain and source vias
        set reach [expr {$w < 1 ? 0.5 : 0.22}]
        magic::gencell sg13g2::$model scratch w $w l $l nf 1 topc 0 gate_to_polycont $reach
    }
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    load $cell
    select top cell
    set bbox [box values]
    save $cell
    load ota
    set pins [dict create]
    set fh [open $cell.mag]
    foreach line [split [read $fh] \n] {
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y pin]} {
            dict set pins $pin [list [expr {$x * 0.005}] [expr {$y * 0.005}]]
        }
    }
    close $fh
    dict set cells $key [list $cell $bbox $pins $w]
    return [dict get $cells $key]
}

# finger counts: a matched pair with an odd count is split into twice as many fingers
proc fingers {name} {
    global devices count
    if {![info exists count($name)]} { set count($name) [dict get $devices $name ng] }
    return $count($name)
}

proc abba {a b} {
    global devices count
    set n [dict get $devices $a ng]
    if {$n % 2} { set n [expr {2 * $n}] }
    set count($a) $n
    set count($b) $n
    set order {}
    for {set i 0} {$i < $n / 2} {incr i} { lappend order $a $b $b $a }
    return $order
}

# floorplan, bottom to top
set sinks [abba xmsinkp xmsinkn]
set half [expr {[llength $sinks] / 2}]
set rows [list \
    [concat [lrange $sinks 0 $half-1] [abba xmcmp xmcmn] [lrange $sinks $half end]] \
    [abba xmcasnp xmcasnn] \
    {xmsp2c xmsp1c xmsp2n xmsp1n xmdiode xmdiode xmbpn xmcps xmfoot xmrs xmrc xmenn xmoffbn xmoffcn xmoffcm xmsn1n xmsn2n xmsn1c xmsn2c} \
    {xcop xcsp xccp xccn xcsn xcon} \
    {xmsp2p xmsp1p xmbpp xmcns xmcpd xmenp xmoffbp xmoffcp xmsn1p xmsn2p} \
    [abba xmcaspp xmcaspn] \
    [abba xmtopp xmtopn] \
    [lrepeat [fingers xmtail] xmtail] \
    [concat dummy [abba xminp xminn] dummy]]

# lanes from the middle outwards, p side on the left and n side mirrored on the right
set lanes {
    {outp outn} {foldp foldn} {topp topn} {charp charn} {sharep sharen} {inp inn}
    {src cmc} {vbp ibias} {rep foot} {vcasn vcasp} {enb en} {ph1 ph1b} {ph2 ph2b} {vcm {}} {vss vdd}
}

load ota -silent
set gap 0.6
set clear 1.2
set pitch 0.8

# finger records: cell, bbox, pins and the nets on d, s and g
set records {}
set halfwidth 0
foreach row $rows {
    set list {}
    set width [expr {2 * (0.6 + $clear) - $gap}]
    foreach name $row {
        if {$name eq "dummy"} {
            set dev [dict get $devices xminp]
            set nets {src src src}
        } else {
            set dev [dict get $devices $name]
        }
        set model [dict get $dev model]
        if {$model eq "cap_cmim"} {
            set info [unit $model [dict get $dev w] [dict get $dev l]]
            set nets [list [dict get $dev top] [dict get $dev bottom]]
        } else {
            set n [expr {$name eq "dummy" ? [fingers xminp] : [fingers $name]}]
            set info [unit $model [grid [expr {double([dict get $dev w]) / $n}]] [dict get $dev l]]
            if {$name ne "dummy"} { set nets [list [dict get $dev d] [dict get $dev s] [dict get $dev g]] }
        }
        lassign [lindex $info 1] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 + $gap}]
        lappend list [list $name $model $info $nets]
    }
    set halfwidth [expr {max($halfwidth, $width / 2)}]
    lappend records [list $width $list]
}

# lane positions
set lanex [dict create]
set index 0
foreach pair $lanes {
    lassign $pair left right
    set offset [expr {$halfwidth + 1.5 + $index * $pitch}]
    dict set lanex $left [expr {-$offset}]
    if {$right ne ""} { dict set lanex $right $offset }
    incr index
}
set edge [expr {$halfwidth + 2.5 + $index * $pitch}]

# rows: gate channel, devices in their ring, drain and source channel
set pins {}
set tracks [dict create]
set y 0
set rowindex 0
foreach row $records {
    lassign $row width list
    set down {}
    set up {}
    set height 0
    foreach record $list {
        lassign $record name model info nets
        lassign [lindex $info 1] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
        if {$model eq "cap_cmim"} {
            lappend up [lindex $nets 0]
            lappend down [lindex $nets 1]
        } else {
            lappend up [lindex $nets 0] [lindex $nets 1]
            lappend down [lindex $nets 2]
        }
        if {$model ne "cap_cmim"} { set well [expr {$name eq "dummy" ? "src" : [dict get $devices $name b]}] }
    }
    if {$model ne "cap_cmim"} { lappend up $well }
    foreach net [lsort -unique $down] {
        dict set tracks $rowindex,down,$net $y
        set y [expr {$y + $pitch}]
    }

    set bottom [expr {$y + 0.6}]
    set base [expr {$bottom + 0.6 + $clear}]
    set top [expr {$base + $height + $clear + 0.6}]
    set x [expr {-$width / 2 + 0.6 + $clear}]
    foreach record $list {
        lassign $record name model info nets
        lassign $info cell bbox offsets
        lassign $bbox x1 y1 x2 y2
        set ox [expr {$x - $x1}]
        set oy [expr {$base - $y1}]
        getcell $cell child 0 0 parent [grid $ox]um [grid $oy]um
        if {$model eq "cap_cmim"} {
            set cx [expr {$ox + ($x1 + $x2) / 2}]
            set ytop [expr {$oy + $y2 + 1.9}]
            set ybottom [expr {$oy + $y1 - 1.6}]
            rect metal6 [expr {$cx - 1}] [expr {$oy}] [expr {$cx + 1}] [expr {$ytop + 0.7}]
            via {via5} $cx $ytop 0.8
            rect metal5 [expr {$cx - 0.6}] [expr {$ytop - 0.6}] [expr {$cx + 0.6}] [expr {$ytop + 0.6}]
            via {via4 via3 via2} $cx $ytop 0.3
            via {metal4 metal3} $cx $ytop 0.6
            rect metal5 [expr {$cx - 0.6}] [expr {$ybottom - 0.5}] [expr {$cx + 0.6}] [expr {$oy + $y1 + 0.1}]
            via {via4 via3 via2} $cx $ybottom 0.3
            via {metal4 metal3} $cx $ybottom 0.6
            lappend pins [list [lindex $nets 0] $cx $ytop up $rowindex]
            lappend pins [list [lindex $nets 1] $cx $ybottom down $rowindex]
        } else {
            foreach pin {D S G} net $nets direction {up up down} {
                lassign [dict get $offsets $pin] px py
                lappend pins [list $net [expr {$ox + $px}] [expr {$oy + $py}] $direction $rowindex]

                # narrow fingers: more first metal on every pin for its minimum area
                if {[lindex $info 3] < 1} {
                    set lift [expr {$pin eq "G" ? -0.4 : 0.5}]
                    rect metal1 [expr {$ox + $px - 0.1}] [expr {$oy + $py}] [expr {$ox + $px + 0.1}] [expr {$oy + $py + $lift}]
                }
            }
        }
        set x [expr {$x + $x2 - $x1 + $gap}]
    }

    # guard ring, tied up into the channel at its top left corner
    set left [expr {-$width / 2}]
    set right [expr {$width / 2}]
    if {$model eq "sg13_lv_nmos"} {
        ring psd psc $left $bottom $right [expr {$top + 0.6}]
    } elseif {$model eq "sg13_lv_pmos"} {
        ring nsd nsc $left $bottom $right [expr {$top + 0.6}]
        rect nwell [expr {$left - 0.5}] [expr {$bottom - 0.5}] [expr {$right + 0.5}] [expr {$top + 1.1}]
    }
    if {$model ne "cap_cmim"} {
        via via1 [expr {$left + 0.3}] [expr {$top + 0.3}] 0.3
        lappend pins [list $well [expr {$left + 0.3}] [expr {$top + 0.3}] up $rowindex]
    }

    set y [expr {$top + 0.6 + 1.0}]
    foreach net [lsort -unique $up] {
        dict set tracks $rowindex,up,$net $y
        set y [expr {$y + $pitch}]
    }
    set y [expr {$y + 1.0}]
    incr rowindex
}

# stubs from every pin to its track
foreach pin $pins {
    lassign $pin net x py direction row
    set ty [dict get $tracks $row,$direction,$net]
    set from [expr {$direction eq "up" ? $py : $py + 0.1}]
    rect metal2 [expr {$x - 0.1}] [expr {min($from, $ty - 0.15)}] [expr {$x + 0.1}] [expr {max($from, $ty + 0.15)}]
    via via2 $x $ty
    lappend reach($row,$direction,$net) $x
}

# tracks out to the lanes, lanes joined at every track
foreach key [dict keys $tracks] {
    lassign [split $key ,] row direction net
    set ty [dict get $tracks $key]
    set lx [dict get $lanex $net]
    set xs [concat $lx $reach($key)]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + 0.15}]
    via via2 $lx $ty
    lappend span($net) $ty
}

# rails
set ytop [expr {$y + 1.0}]
rect metal3 -$edge -3 $edge -1
rect metal3 -$edge $ytop $edge [expr {$ytop + 2}]
lappend span(vss) -2
lappend span(vdd) [expr {$ytop + 1}]
foreach net {vss vdd} yrail [list -2 [expr {$ytop + 1}]] {
    via via2 [dict get $lanex $net] $yrail 0.3
}

foreach net [dict keys $lanex] {
    set lx [dict get $lanex $net]
    set ys $span($net)
    rect metal2 [expr {$lx - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$lx + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# port labels: signals on their lanes, supplies on the rails
set index 0
foreach net $ports {
    incr index
    set lx [dict get $lanex $net]
    if {$net eq "vss"} {
        box [grid [expr {$lx - 0.5}]]um -2.5um [grid [expr {$lx + 0.5}]]um -1.5um
        label $net c metal3
    } elseif {$net eq "vdd"} {
        box [grid [expr {$lx - 0.5}]]um [grid [expr {$ytop + 0.5}]]um [grid [expr {$lx + 0.5}]]um [grid [expr {$ytop + 1.5}]]um
        label $net c metal3
    } else {
        set ly [expr {[tcl::mathfunc::min {*}$span($net)] - 0.15}]
        box [grid [expr {$lx - 0.15}]]um [grid $ly]um [grid [expr {$lx + 0.15}]]um [grid [expr {$ly + 0.3}]]um
        label $net c metal2
    }
    port make $index
}

select top cell
writeall force
gds write ota.gds
quit -noprompt
