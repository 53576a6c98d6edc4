robdrv follower gain

vdd vdd 0 {vdd}

* follower with its sink bias, its current taken in its own ground return
xdut vdd vssf out2 out vbn vdd 0 robdrv_follower
vsink vssf 0 0
xbias vdd 0 vbn 0 robdrv_bias
cload out 0 1p

* core output stand-in
vout2 out2 0 dc 0.52 ac 1

.control
* sink current at the DC point
op
let follower_ma = 1e3 * i(vsink)
echo "follower_ma = $&follower_ma"

ac dec 20 100meg 2g

* follower gain at 500 MHz
let follower = mag(v(out) / v(out2))
meas ac gain find follower at=500e6
.endc
.end
