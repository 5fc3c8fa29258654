zarth_rdff_1: Q after capturing each value over the other, fastest and slowest Liberty clock slews, no load and 0.3 pF

* times as in capture_deck of benches/rdff/rdff.py: clock ramps of slew / 0.6 (0.031 ns and 4.179 ns for
* 20-80% slews of 0.0186 ns and 2.5074 ns), the clock high for 2 ns after each rise, D turning 6 ns after the
* first fall with the fast ramp, and the second rise 2 ns after that; Q has 8 ns to settle at the old value into
* 0.3 pF, longer than its transition there at ss
vtvdd tvdd 0 {vdd}
vvdd vdd 0 {vdd}
vclk_fast clk_fast 0 pwl(0 0 1n 0 1.031n {vdd} 3.031n {vdd} 3.062n 0 11.062n 0 11.093n {vdd} 13.093n {vdd} 13.124n 0)
vclk_slow clk_slow 0 pwl(0 0 1n 0 5.179n {vdd} 7.179n {vdd} 11.358n 0 19.358n 0 23.537n {vdd} 25.537n {vdd}
+ 29.716n 0)
vd1_fast d1_fast 0 pwl(0 0 9.062n 0 9.093n {vdd})
vd0_fast d0_fast 0 pwl(0 {vdd} 9.062n {vdd} 9.093n 0)
vd1_slow d1_slow 0 pwl(0 0 17.358n 0 17.389n {vdd})
vd0_slow d0_slow 0 pwl(0 {vdd} 17.358n {vdd} 17.389n 0)

* one cell for each new value, slew and load
x1_fast_unloaded d1_fast clk_fast 0 0 q1_fast_unloaded tvdd 0 vdd 0 zarth_rdff_1
x1_fast_loaded d1_fast clk_fast 0 0 q1_fast_loaded tvdd 0 vdd 0 zarth_rdff_1
x1_slow_unloaded d1_slow clk_slow 0 0 q1_slow_unloaded tvdd 0 vdd 0 zarth_rdff_1
x1_slow_loaded d1_slow clk_slow 0 0 q1_slow_loaded tvdd 0 vdd 0 zarth_rdff_1
x0_fast_unloaded d0_fast clk_fast 0 0 q0_fast_unloaded tvdd 0 vdd 0 zarth_rdff_1
x0_fast_loaded d0_fast clk_fast 0 0 q0_fast_loaded tvdd 0 vdd 0 zarth_rdff_1
x0_slow_unloaded d0_slow clk_slow 0 0 q0_slow_unloaded tvdd 0 vdd 0 zarth_rdff_1
x0_slow_loaded d0_slow clk_slow 0 0 q0_slow_loaded tvdd 0 vdd 0 zarth_rdff_1
cload1_fast q1_fast_loaded 0 0.3p
cload1_slow q1_slow_loaded 0 0.3p
cload0_fast q0_fast_loaded 0 0.3p
cload0_slow q0_slow_loaded 0 0.3p

.control
tran 5p 40.216n 0 20p
let supply = v(vdd)[0]
let band = 0.1 * supply

* old value at the second rise, new value 10 ns after the end of the second fall
meas tran q_old_1_fast_unloaded find v(q1_fast_unloaded) at=11.062n
meas tran a_old_1_fast_unloaded find v(x1_fast_unloaded.a) at=11.062n
meas tran q_new_1_fast_unloaded find v(q1_fast_unloaded) at=23.124n
meas tran q_old_1_fast_loaded find v(q1_fast_loaded) at=11.062n
meas tran a_old_1_fast_loaded find v(x1_fast_loaded.a) at=11.062n
meas tran q_new_1_fast_loaded find v(q1_fast_loaded) at=23.124n
meas tran q_old_1_slow_unloaded find v(q1_slow_unloaded) at=19.358n
meas tran a_old_1_slow_unloaded find v(x1_slow_unloaded.a) at=19.358n
meas tran q_new_1_slow_unloaded find v(q1_slow_unloaded) at=39.716n
meas tran q_old_1_slow_loaded find v(q1_slow_loaded) at=19.358n
meas tran a_old_1_slow_loaded find v(x1_slow_loaded.a) at=19.358n
meas tran q_new_1_slow_loaded find v(q1_slow_loaded) at=39.716n
meas tran q_old_0_fast_unloaded find v(q0_fast_unloaded) at=11.062n
meas tran a_old_0_fast_unloaded find v(x0_fast_unloaded.a) at=11.062n
meas tran q_new_0_fast_unloaded find v(q0_fast_unloaded) at=23.124n
meas tran q_old_0_fast_loaded find v(q0_fast_loaded) at=11.062n
meas tran a_old_0_fast_loaded find v(x0_fast_loaded.a) at=11.062n
meas tran q_new_0_fast_loaded find v(q0_fast_loaded) at=23.124n
meas tran q_old_0_slow_unloaded find v(q0_slow_unloaded) at=19.358n
meas tran a_old_0_slow_unloaded find v(x0_slow_unloaded.a) at=19.358n
meas tran q_new_0_slow_unloaded find v(q0_slow_unloaded) at=39.716n
meas tran q_old_0_slow_loaded find v(q0_slow_loaded) at=19.358n
meas tran a_old_0_slow_loaded find v(x0_slow_loaded.a) at=19.358n
meas tran q_new_0_slow_loaded find v(q0_slow_loaded) at=39.716n

* old value stored
let stored = q_old_1_fast_unloaded le band and a_old_1_fast_unloaded le band
let stored = stored and q_old_1_fast_loaded le band and a_old_1_fast_loaded le band
let stored = stored and q_old_1_slow_unloaded le band and a_old_1_slow_unloaded le band
let stored = stored and q_old_1_slow_loaded le band and a_old_1_slow_loaded le band
let stored = stored and q_old_0_fast_unloaded ge supply - band and a_old_0_fast_unloaded ge supply - band
let stored = stored and q_old_0_fast_loaded ge supply - band and a_old_0_fast_loaded ge supply - band
let stored = stored and q_old_0_slow_unloaded ge supply - band and a_old_0_slow_unloaded ge supply - band
let stored = stored and q_old_0_slow_loaded ge supply - band and a_old_0_slow_loaded ge supply - band

* Q against the new value
let q_error_1_fast_unloaded_v = abs(supply - q_new_1_fast_unloaded)
let q_error_1_fast_loaded_v = abs(supply - q_new_1_fast_loaded)
let q_error_1_slow_unloaded_v = abs(supply - q_new_1_slow_unloaded)
let q_error_1_slow_loaded_v = abs(supply - q_new_1_slow_loaded)
let q_error_0_fast_unloaded_v = abs(q_new_0_fast_unloaded)
let q_error_0_fast_loaded_v = abs(q_new_0_fast_loaded)
let q_error_0_slow_unloaded_v = abs(q_new_0_slow_unloaded)
let q_error_0_slow_loaded_v = abs(q_new_0_slow_loaded)
let error = vector(8) * 0
let error[0] = q_error_1_fast_unloaded_v
let error[1] = q_error_1_fast_loaded_v
let error[2] = q_error_1_slow_unloaded_v
let error[3] = q_error_1_slow_loaded_v
let error[4] = q_error_0_fast_unloaded_v
let error[5] = q_error_0_fast_loaded_v
let error[6] = q_error_0_slow_unloaded_v
let error[7] = q_error_0_slow_loaded_v
let q_error_v = vecmax(error)

* a case that did not store the old value first prints no figure
if stored
echo "q_error_v = $&q_error_v"
echo "q_error_1_fast_unloaded_v = $&q_error_1_fast_unloaded_v"
echo "q_error_1_fast_loaded_v = $&q_error_1_fast_loaded_v"
echo "q_error_1_slow_unloaded_v = $&q_error_1_slow_unloaded_v"
echo "q_error_1_slow_loaded_v = $&q_error_1_slow_loaded_v"
echo "q_error_0_fast_unloaded_v = $&q_error_0_fast_unloaded_v"
echo "q_error_0_fast_loaded_v = $&q_error_0_fast_loaded_v"
echo "q_error_0_slow_unloaded_v = $&q_error_0_slow_unloaded_v"
echo "q_error_0_slow_loaded_v = $&q_error_0_slow_loaded_v"
else
echo "Error: a cell did not hold the old value before the capture, see q_old_* and a_old_*"
end
.endc
.end
