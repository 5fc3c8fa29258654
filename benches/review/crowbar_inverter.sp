always-on unit inverter driven by a decaying gated output, tt 1.20 V 25 C, schematic without parasitics

.lib cornerMOSlv.lib mos_tt
.temp 25

vdd vdd 0 1.2
vin in 0 0

xn out in 0 0 sg13_lv_nmos w=0.74u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u

.control
dc vin 0 1.2 0.5m
let isupply = -i(vdd)

meas dc i_peak max isupply
meas dc v_at_peak max_at isupply
* end points are read by index, because at=1.2 can fall just past the last swept point
let last = length(isupply) - 1
let v_in_low = v(in)[0]
let v_in_high = v(in)[last]
let i_leak_in_low = isupply[0]
let i_leak_in_high = isupply[last]
meas dc v_above_1na_from when isupply=1n rise=1
meas dc v_above_1na_to when isupply=1n fall=1

echo
echo "i_peak = $&i_peak A"
echo "v_at_peak = $&v_at_peak V"
echo "v_in_low = $&v_in_low V"
echo "i_leak_in_low = $&i_leak_in_low A"
echo "v_in_high = $&v_in_high V"
echo "i_leak_in_high = $&i_leak_in_high A"
let peak_over_1na = i_peak / 1n
echo "peak_over_1na = $&peak_over_1na"
echo "v_above_1na_from = $&v_above_1na_from V"
echo "v_above_1na_to = $&v_above_1na_to V"
.endc

.end
