* robdrv driver amplifier

.subckt robdrv VDD VSS IN OUT
xinput VDD VSS IN X X VBP robdrv_input
xcore VDD VSS X X OUT2 OUT2 OUT2 VBP VBPL VBNL robdrv_core
xfollower VDD VSS OUT2 OUT VBN robdrv_follower
xbias VDD VSS VBN robdrv_bias
xgmref VDD VSS VBP VBPL VBNL robdrv_gmref
.ends robdrv
