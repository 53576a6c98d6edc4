robdrv enable threshold

vdd vdd 0 {vdd}
ven en 0 0

xdut vdd 0 en eni enb robdrv_enable

.control
* sweep to the highest corner supply
dc ven 0 1.32 1m

* EN level at which ENI crosses half the supply, as a share of the supply
let eni_share = v(eni) / v(vdd)
meas dc en_switch find v(en) when eni_share=0.5
let threshold = en_switch / v(vdd)[0]
echo "en_threshold = $&threshold"
.endc
.end
