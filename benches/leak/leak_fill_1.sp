zarth_fill_1 current between the rails, VDD at the corner's supply
vdd vdd 0 {vdd}
vss vss 0 0
xdut vdd vss zarth_fill_1
.control
op
* current returned through VSS, positive for a leak from VDD
let leak_na = i(vss) * 1e9
echo "leak_na = $&leak_na"
.endc
.end
