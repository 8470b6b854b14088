tandem_vane rf_in match, code 0, small signal at the operating point
.include ../circuits/tandem_vane.spice
.include harness.spice
.include stimulus/code0.spice

* RF port from 50 ohm, unit small-signal drive
vrf rf_drive vss dc 0 ac 1

.option num_threads=1
.control
set num_threads=1
ac lin 21 2.35g 2.55g

* reflection from the drive and the pin voltage, with the 50 ohm source
* With a unit drive behind 50 ohm, gamma = 2 v(rf_in) - 1, whatever the input impedance.
let gamma = 2 * v(rf_in) / v(rf_drive) - 1
let s11 = db(gamma)
let zin = 50 * v(rf_in) / (v(rf_drive) - v(rf_in))
let s11_center = s11[10]
let s11_band = vecmax(s11[5,15])
let zin_real = real(zin[10])
let zin_imag = imag(zin[10])
echo "s11_db = $&s11_center"
echo "s11_worst_db = $&s11_band"
echo "zin_real_ohm = $&zin_real"
echo "zin_imag_ohm = $&zin_imag"
.endc
.end
