# ----------------------------------------------------------------------------
# lvlshift.tcl   Writes the VDDD to VDDA level shifter schematic
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] sheet.tcl]

header lvlshift "VDDD to VDDA level shifter" -420

# Ports
port ipin   -300 -200 A
port iopin  -300 -160 VDDD
port iopin  -300 -120 VDDA
port iopin  -300  -80 VSS
port opin   -300  -40 Y
port opin   -300    0 YB

# Devices
source [file join [file dirname [info script]] lvlshift_devices.tcl]
note 0 -260 "LV input inverters on VDDD"
note 0   40 "HV latch, pull-downs win over the weak PMOS"
note 800 40 "HV output buffers"
foreach device $shifter_devices {
    lassign $device name type x y gate top bottom bulk w l ng reason
    mos $type $name $x $y $gate $top $bottom $bulk $w $l $ng $reason
}

set file [open [file join $cells lvlshift.sch] w]
puts -nonewline $file $text
close $file

# Symbol
set symbol {v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
}
set left  {A in -40 VDDD inout -20 VDDA inout 0 VSS inout 20}
set right {Y out -20 YB out 0}
foreach {name dir y} $left {
    append symbol "B 5 -82.5 [expr {$y - 2.5}] -77.5 [expr {$y + 2.5}] {name=$name dir=$dir}\n"
    append symbol "L 7 -80 $y -60 $y {}\n"
    append symbol "T {$name} -55 [expr {$y - 6}] 0 0 0.2 0.2 {}\n"
}
foreach {name dir y} $right {
    append symbol "B 5 77.5 [expr {$y - 2.5}] 82.5 [expr {$y + 2.5}] {name=$name dir=$dir}\n"
    append symbol "L 7 60 $y 80 $y {}\n"
    append symbol "T {$name} 55 [expr {$y - 6}] 0 1 0.2 0.2 {}\n"
}
append symbol "T {@symname} 0 -80 0 0 0.25 0.25 {hcenter=true}\n"
append symbol "T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}\n"

set file [open [file join $cells lvlshift.sym] w]
puts -nonewline $file $symbol
close $file
