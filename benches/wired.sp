* robdrv wired as its top level, each block fed from VDD through its own ammeter
* The benches that read each block's supply current include this file in place
* of the top level. Its nets are the top level's, in lower case.
xinput vddinput 0 in x x vbp robdrv_input
xcore vddcore 0 x x out2 out2 out2 vbp vbpl vbnl robdrv_core
xfollower vddfollower 0 out2 out vbn eni enb robdrv_follower
xbias vddbias 0 vbn enb robdrv_bias
xgmref vddgmref 0 vbp vbpl vbnl eni enb robdrv_gmref
xenable vddenable 0 en eni enb robdrv_enable
vinput vdd vddinput 0
vcore vdd vddcore 0
vfollower vdd vddfollower 0
vbias vdd vddbias 0
vgmref vdd vddgmref 0
venable vdd vddenable 0
