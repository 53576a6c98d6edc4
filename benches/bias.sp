robdrv sink bias

vdd vdd 0 {vdd}

* bias as in the driver, mirrored by the follower's sink
xdut vdd 0 vbn 0 robdrv_bias
xfollower vdd sink out2 out vbn vdd 0 robdrv_follower
vsink sink 0 0
vout2 out2 0 0.52
cload out 0 1p

.control
op
let sink_ma = 1e3 * i(vsink)
echo "sink_ma = $&sink_ma"
.endc
.end
