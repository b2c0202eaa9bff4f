* mirror: ratio of the 4:1 mirror array with 1 uA in and the output at 0.6 V

Xdut in out vss mirror_4to1
Vdd vdd 0 {vdd}
Vss vss 0 0
Iin vdd in 1u
Vout out 0 0.6

.control
op
let ratio = -i(Vout) / 1u
echo "ratio = $&ratio"
.endc

.end
