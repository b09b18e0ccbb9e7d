surtick thermal noise of one res_high_po segment against 4kTR

.option sparse

* one segment of the core resistor at the core current
iforce 0 top dc 10u ac 1
xrh top 0 0 sky130_fd_pr__res_high_po w=0.69 l=19.5

* circuit temperature in kelvin
bkelvin kelvin 0 v=temper+273.15

.control
set num_threads=1
op
let resistance = v(top) / 10u
let kelvin = v(kelvin)
set resistance_ohm = $&resistance
set kelvin = $&kelvin

* well below the pole of the segment's parasitic capacitance
noise v(top) iforce lin 101 1k 10meg
let bandwidth = 10meg - 1k
let ratio = onoise_total^2 / (4 * boltz * $kelvin * $resistance_ohm * bandwidth)
set resistor_check_ratio = $&ratio

echo "resistance_ohm = $resistance_ohm"
echo "resistor_check_ratio = $resistor_check_ratio"
.endc

.end
