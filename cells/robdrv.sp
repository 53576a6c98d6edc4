* robdrv driver amplifier

.subckt robdrv VDD VSS IN OUT EN
xinput VDD VSS IN X X VBP robdrv_input
xcore VDD VSS X X OUT2 OUT2 OUT2 VBP VBPL VBNL robdrv_core
xfollower VDD VSS OUT2 OUT VBN ENI ENB robdrv_follower
xbias VDD VSS VBN ENB robdrv_bias
xgmref VDD VSS VBP VBPL VBNL ENI ENB robdrv_gmref
xenable VDD VSS EN ENI ENB robdrv_enable
.ends robdrv
