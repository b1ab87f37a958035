# ----------------------------------------------------------------------------
# cds_sw.tcl   Writes the CDS capacitor and switch schematic
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] sheet.tcl]

# Top plate at c0 (0,-30), bottom plate at c1 (0,30)
proc mim {name x y top bottom reason} {
    put "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}"
    lab $x [expr {$y - 30}] $top
    lab $x [expr {$y + 30}] $bottom
    note [expr {$x + 30}] [expr {$y - 10}] $reason
}

proc wire {name x y net value reason} {
    put "C {sg13g2_pr/cap_cpara.sym} $x $y 0 0 {name=$name model=cparasitic C=$value spiceprefix=X}"
    lab $x [expr {$y - 30}] $net
    lab $x [expr {$y + 30}] VSS
    note [expr {$x + 30}] [expr {$y - 10}] $reason
}

# Transmission gate, NMOS on the left, PMOS on the right
proc gate {name x y on off a b nw pw nfingers pfingers reason} {
    mos sg13_hv_nmos MN$name $x           $y $on  $a $b VSS  $nw 0.45u $nfingers $reason
    mos sg13_hv_pmos MP$name [expr {$x + 400}] $y $off $a $b VDDA $pw 0.40u $pfingers "PMOS half, 2x NMOS width"
}

header cds_sw "CDS sampling capacitors and switches" -520

# Ports
port iopin -300 -400 COL
port iopin -300 -360 INP
port iopin -300 -320 INN
port iopin -300 -280 OUTP
port iopin -300 -240 OUTN
port iopin -300 -200 VCM
port ipin  -300 -160 PAZ
port ipin  -300 -120 PAZB
port ipin  -300  -80 INIT
port ipin  -300  -40 INITB
port iopin -300    0 VDDA
port iopin -300   40 VSS

# Sampling capacitors
note 0 -360 "Cs_col, 4 units COL to INN"
for {set i 1} {$i <= 4} {incr i} {
    mim CS$i [expr {$i * 200 - 200}] -260 INN COL "0.25 pF unit"
}
note 0 -160 "Cs_ref, 4 units VSS to INP"
for {set i 1} {$i <= 4} {incr i} {
    mim CR$i [expr {$i * 200 - 200}] -60 INP VSS "matches CS$i"
}

# Feedback capacitors
note 1000 -360 "Cf, one unit each side"
mim CFN 1000 -260 INN OUTP "gain 4 against Cs_col"
mim CFP 1000  -60 INP OUTN "matches CFN"

# Bottom plate and wire loads
note 1400 -360 "Bottom plate and wire loads"
wire CBCOL  1400 -260 COL  100f "4 units at 25 fF"
wire CWCOL  1600 -260 COL   50f "column wire"
wire CBOUTP 1400  -60 OUTP  25f "1 unit at 25 fF"
wire CBOUTN 1600  -60 OUTN  25f "1 unit at 25 fF"

# Autozero switches
note 0 100 "Autozero gates, 500 ohm at ss cold mid-rail"
gate AZN 0 200 PAZ PAZB INN OUTP 10u 20u 4 8 "under 500 ohm at 1.5 V in both ss corners"
gate AZP 0 320 PAZ PAZB INP OUTN 10u 20u 4 8 "matches AZN"

# Precharge switches
note 0 440 "Precharge gates to VCM"
gate IOP 0 540 INIT INITB OUTP VCM 1u 2u 1 1 "precharge only, speed not critical"
gate ION 0 660 INIT INITB OUTN VCM 1u 2u 1 1 "matches IOP"
gate IIP 0 780 INIT INITB INP  VCM 1u 2u 1 1 "matches IOP"
gate IIN 0 900 INIT INITB INN  VCM 1u 2u 1 1 "matches IOP"

set file [open [file join $cells cds_sw.sch] w]
puts -nonewline $file $text
close $file
