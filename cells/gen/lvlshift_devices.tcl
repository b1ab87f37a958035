# ----------------------------------------------------------------------------
# lvlshift_devices.tcl   Level shifter device table shared by generators
# ----------------------------------------------------------------------------

# name type x y gate top bottom bulk w l ng reason
set shifter_devices {
    {MLP1 sg13_lv_pmos    0 -180 A  VDDD AB  VDDD 1.0u 0.13u 1 "complement drive, 2x for mobility"}
    {MLN1 sg13_lv_nmos    0 -100 A  AB   VSS VSS  0.5u 0.13u 1 "minimum LV pull-down"}
    {MLP2 sg13_lv_pmos  400 -180 AB VDDD AD  VDDD 1.0u 0.13u 1 "true drive, matches MLP1"}
    {MLN2 sg13_lv_nmos  400 -100 AB AD   VSS VSS  0.5u 0.13u 1 "matches MLN1"}
    {MN1  sg13_hv_nmos    0  200 AD X1   VSS VSS  2.0u 0.45u 2 "strong, 1.08 V gate at ss cold"}
    {MN2  sg13_hv_nmos  400  200 AB X2   VSS VSS  2.0u 0.45u 2 "matches MN1"}
    {MP1  sg13_hv_pmos    0  100 X2 VDDA X1  VDDA 0.3u 2.0u  1 "weak load, long L, MN1 wins 3x at ss cold"}
    {MP2  sg13_hv_pmos  400  100 X1 VDDA X2  VDDA 0.3u 2.0u  1 "matches MP1"}
    {MK1  sg13_hv_nmos    0  300 X2 X1   VSS VSS  0.3u 2.0u  1 "keeper, holds state with VDDD at 0"}
    {MK2  sg13_hv_nmos  400  300 X1 X2   VSS VSS  0.3u 2.0u  1 "matches MK1"}
    {MBP1 sg13_hv_pmos  800  100 X1 VDDA Y   VDDA 1.2u 0.40u 1 "Y buffer, 2x NMOS for symmetry"}
    {MBN1 sg13_hv_nmos  800  200 X1 Y    VSS VSS  0.6u 0.45u 1 "light load on the latch node"}
    {MBP2 sg13_hv_pmos 1200  100 X2 VDDA YB  VDDA 1.2u 0.40u 1 "YB buffer, matches MBP1"}
    {MBN2 sg13_hv_nmos 1200  200 X2 YB   VSS VSS  0.6u 0.45u 1 "matches MBN1"}
}
