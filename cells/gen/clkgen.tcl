# ----------------------------------------------------------------------------
# clkgen.tcl   Writes the non-overlapping phase generator schematic
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] sheet.tcl]

set column 0
set row    0

# Next free place on the sheet, 8 groups a row
proc place {} {
    global column row
    set x [expr {$column * 600}]
    set y [expr {$row * 500}]
    incr column
    if {$column == 8} {
        set column 0
        incr row
    }
    return [list $x $y]
}

proc section {words} {
    global column row
    if {$column != 0} {
        set column 0
        incr row
    }
    note 0 [expr {$row * 500 - 120}] $words
}


proc domain {kind} {
    global flavor supply nl pl
    if {$kind eq "lv"} {
        set flavor lv
        set supply VDDD
        set nl     0.13u
        set pl     0.13u
    } else {
        set flavor hv
        set supply VDDA
        set nl     0.45u
        set pl     0.40u
    }
}

proc inv {name in out nw pw reason {length {}}} {
    global flavor supply nl pl
    lassign [place] x y
    set ln $nl
    set lp $pl
    if {$length ne {}} {
        set ln $length
        set lp $length
    }
    set nf [expr {[string trimright $nw u] >= 2 ? 2 : 1}]
    set pf [expr {[string trimright $pw u] >= 2 ? 2 : 1}]
    mos sg13_${flavor}_pmos MP$name $x $y         $in $supply $out $supply $pw $lp $pf $reason
    mos sg13_${flavor}_nmos MN$name $x [expr {$y + 120}] $in $out VSS VSS $nw $ln $nf "NMOS half of $name"
}

proc nor2 {name a b out nw pw reason} {
    global flavor supply nl pl
    lassign [place] x y
    mos sg13_${flavor}_pmos MPA$name $x $y                $a $supply ${name}_s $supply $pw $pl 1 $reason
    mos sg13_${flavor}_pmos MPB$name $x [expr {$y + 100}] $b ${name}_s $out $supply $pw $pl 1 "series PMOS of $name"
    mos sg13_${flavor}_nmos MNA$name $x [expr {$y + 220}] $a $out VSS VSS $nw $nl 1 "NMOS of $name"
    mos sg13_${flavor}_nmos MNB$name [expr {$x + 300}] [expr {$y + 220}] $b $out VSS VSS $nw $nl 1 "NMOS of $name"
}

proc nand2 {name a b out nw pw reason} {
    global flavor supply nl pl
    lassign [place] x y
    mos sg13_${flavor}_pmos MPA$name $x $y                         $a $supply $out $supply $pw $pl 1 $reason
    mos sg13_${flavor}_pmos MPB$name [expr {$x + 300}] $y          $b $supply $out $supply $pw $pl 1 "PMOS of $name"
    mos sg13_${flavor}_nmos MNA$name $x [expr {$y + 120}]          $a $out ${name}_s VSS $nw $nl 1 "series NMOS of $name"
    mos sg13_${flavor}_nmos MNB$name $x [expr {$y + 220}]          $b ${name}_s VSS VSS $nw $nl 1 "series NMOS of $name"
}

proc nand3 {name a b c out nw pw reason} {
    global flavor supply nl pl
    lassign [place] x y
    mos sg13_${flavor}_pmos MPA$name $x $y                         $a $supply $out $supply $pw $pl 1 $reason
    mos sg13_${flavor}_pmos MPB$name [expr {$x + 300}] $y          $b $supply $out $supply $pw $pl 1 "PMOS of $name"
    mos sg13_${flavor}_pmos MPC$name [expr {$x + 300}] [expr {$y + 100}] $c $supply $out $supply $pw $pl 1 "PMOS of $name"
    mos sg13_${flavor}_nmos MNA$name $x [expr {$y + 120}]          $a $out ${name}_s VSS $nw $nl 1 "series NMOS of $name"
    mos sg13_${flavor}_nmos MNB$name $x [expr {$y + 220}]          $b ${name}_s ${name}_t VSS $nw $nl 1 "series NMOS of $name"
    mos sg13_${flavor}_nmos MNC$name $x [expr {$y + 320}]          $c ${name}_t VSS VSS $nw $nl 1 "series NMOS of $name"
}

# Series rppd into a MIM capacitor to VSS
proc delay {name in out length side reason} {
    lassign [place] x y
    put "C {sg13g2_pr/rppd.sym} $x $y 0 0 {name=R$name w=0.5e-6 l=$length model=rppd body=VSS spiceprefix=X b=0 m=1}"
    lab $x [expr {$y - 30}] $in
    lab $x [expr {$y + 30}] $out
    note [expr {$x + 30}] [expr {$y - 10}] $reason
    put "C {sg13g2_pr/cap_cmim.sym} [expr {$x + 250}] $y 0 0 {name=C$name model=cap_cmim w=$side l=$side m=1 spiceprefix=X}"
    lab [expr {$x + 250}] [expr {$y - 30}] $out
    lab [expr {$x + 250}] [expr {$y + 30}] VSS
    note [expr {$x + 280}] [expr {$y + 20}] "MIM keeps the delay steady"
}

# Level shifter transistors repeated with prefixed internal nets, so the
# netlist needs no symbol search path and holds no nested subcircuit
source [file join [file dirname [info script]] lvlshift_devices.tcl]

proc shifter {name in high low} {
    global shifter_devices
    lassign [place] x y
    set map [list A $in Y $high YB $low VDDD VDDD VDDA VDDA VSS VSS]
    foreach device $shifter_devices {
        lassign $device device type dx dy gate top bottom bulk w l ng reason
        set nets {}
        foreach net [list $gate $top $bottom $bulk] {
            if {[dict exists $map $net]} {
                lappend nets [dict get $map $net]
            } else {
                lappend nets ${name}_$net
            }
        }
        lassign $nets gate top bottom bulk
        mos $type $device$name [expr {$x + $dx}] [expr {$y + $dy}] $gate $top $bottom $bulk $w $l $ng $reason
    }

    # Reserve the width of the shifter
    place
    place
    place
}

header clkgen "Non-overlapping CDS phase generator" -820

# Ports
set y -680
foreach {kind net} {ipin ROWCLK ipin EN ipin INIT iopin VDDD iopin VDDA iopin VSS
                    opin PHA opin PHAB opin PHR opin PHRB opin PAZ opin PAZB} {
    port $kind -400 $y $net
    incr y 40
}

# Clock gating on VDDD
section "Clock gating on VDDD, VDDA stays quiet with EN low"
domain lv
nand2 GATE ROWCLK EN CLKN 0.5u 0.5u "minimum LV gate"

# Level shifters
section "Level shifters"
shifter CLK CLKN CLKNH CK
shifter EN  EN   ENH   ENHB

# Enables and clock complement
section "Autozero enable and clock complement"
domain hv
nor2 AZEN ENHB INIT AZEN 0.3u 0.6u "static, minimum size"
inv  CKB  CK CKB 0.5u 1.0u "feeds NOR and NAND3"

# Cross-coupled phase gates
section "Cross-coupled phase gates"
nor2 R CK  AFB RN 0.4u 1.2u "series PMOS 3x for rise"
nor2 A CKB RFB AN 0.4u 1.2u "matches R gate"

# Reset phase path
section "Reset phase path, delayed so PAZ falls first"
delay LEAD RN RNL 130e-6 3.6e-6 "about 70 kohm with 20 fF, sets PAZ lead"
inv  RL  RNL R1  0.4u 0.8u "long L limits crossover on the ramp" 0.8u
inv  PHR R1  PHR 0.8u 1.6u "100 fF load, edge under 2 ns"
inv  R2  R1  R2  0.4u 0.8u "complement pre-driver"
inv  PHRB R2 PHRB 0.8u 1.6u "100 fF load, edge under 2 ns"

# Amplify phase path
section "Amplify phase path"
inv  A1  AN  A1  0.4u 0.8u "pre-driver, sharp edge for low crossover"
inv  PHA A1  PHA 0.8u 1.6u "100 fF load, edge under 2 ns"
inv  A2  A1  A2  0.4u 0.8u "complement pre-driver"
inv  PHAB A2 PHAB 0.8u 1.6u "100 fF load, edge under 2 ns"

# Non-overlap delays
section "Non-overlap delays from the late output of each phase"
delay AOFF PHAB AD 190e-6 4.1e-6 "about 100 kohm, shorter as the reset path adds the PAZ advance"
inv  AFB AD AFB 0.3u 0.6u "long L limits crossover on the slow ramp" 2u
delay ROFF PHRB RD 300e-6 4.1e-6 "about 160 kohm with 25 fF, low switched charge"
inv  RFB RD RFB 0.3u 0.6u "long L limits crossover on the slow ramp" 2u

# Autozero phase
section "Autozero phase, inside the reset phase"
nand3 AZ PHR CKB AZEN PAZN 1.2u 1.0u "drives the PAZ driver"
inv  PAZ PAZN PAZ 2.0u 4.0u "300 fF load, edge under 2 ns"
inv  Z1  PAZN Z1  0.5u 1.0u "complement pre-driver"
inv  PAZB Z1 PAZB 2.0u 4.0u "300 fF load, edge under 2 ns"

set file [open [file join $cells clkgen.sch] w]
puts -nonewline $file $text
close $file
