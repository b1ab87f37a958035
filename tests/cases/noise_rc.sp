* noise_rc: kT/C of a 1 kohm and 1 pF low-pass, known answer 64.4 uV
R1 in out 1k
C1 out 0 1p
V1 in 0 DC 0 AC 1
.temp 27
.control
noise v(out) V1 dec 20 1 1t
echo "noise rc: $&onoise_total"
echo "noise kelvin: 300.15"
.endc
.end
