robdrv loop stability

.include $ROOT/cells/robdrv.sp

vdd vdd 0 {vdd}

* R_F2 loop, probe between core XF and X
vsm srcm 0 dc 0
rsm srcm inm 50
xinm vdd 0 inm xm xm vbpm robdrv_input
xcorem vdd 0 xm pm outm2 outm2 outm2 vbpm vbplm vbnlm robdrv_core
xrefm vdd 0 vbpm vbplm vbnlm vdd 0 robdrv_gmref
vpm pm xm dc 0 ac 1
ipm 0 pm dc 0 ac 0
xfollm vdd 0 outm2 outm vbnm vdd 0 robdrv_follower
xbiasm vdd 0 vbnm 0 robdrv_bias
cloadm outm 0 1p

* R_BIG loop, probe between input XF and X
vsi srci 0 dc 0
rsi srci ini 50
xini vdd 0 ini xi pi vbpi robdrv_input
vpi pi xi dc 0 ac 1
ipi 0 pi dc 0 ac 0
xcorei vdd 0 xi xi outi2 outi2 outi2 vbpi vbpli vbnli robdrv_core
xrefi vdd 0 vbpi vbpli vbnli vdd 0 robdrv_gmref
xfolli vdd 0 outi2 outi vbni vdd 0 robdrv_follower
xbiasi vdd 0 vbni 0 robdrv_bias
cloadi outi 0 1p

* R_FC loop, probe between core LF and OUT2
vsl srcl 0 dc 0
rsl srcl inl 50
xinl vdd 0 inl xl xl vbpl robdrv_input
xcorel vdd 0 xl xl outl2 outl2 pl vbpl vbpll vbnll robdrv_core
xrefl vdd 0 vbpl vbpll vbnll vdd 0 robdrv_gmref
vpl pl outl2 dc 0 ac 1
ipl 0 pl dc 0 ac 0
xfolll vdd 0 outl2 outl vbnl vdd 0 robdrv_follower
xbiasl vdd 0 vbnl 0 robdrv_bias
cloadl outl 0 1p

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* reference currents at the DC point
op
let iref_m_ua = 1e6 * @n.xrefm.xm1.nsg13_lv_nmos[ids]
echo "iref_m_ua = $&iref_m_ua"
if iref_m_ua < 4.3
  echo "reference current $&iref_m_ua uA is below 80% of its lowest design value"
  quit 1
end
let iref_i_ua = 1e6 * @n.xrefi.xm1.nsg13_lv_nmos[ids]
echo "iref_i_ua = $&iref_i_ua"
if iref_i_ua < 4.3
  echo "reference current $&iref_i_ua uA is below 80% of its lowest design value"
  quit 1
end
let iref_l_ua = 1e6 * @n.xrefl.xm1.nsg13_lv_nmos[ids]
echo "iref_l_ua = $&iref_l_ua"
if iref_l_ua < 4.3
  echo "reference current $&iref_l_ua uA is below 80% of its lowest design value"
  quit 1
end

* voltage injection
ac dec 20 10k 100g
wrdata probe_run1.txt v(pm) i(vpm) v(pi) i(vpi) v(pl) i(vpl)

* current injection
alter vpm acmag=0
alter vpi acmag=0
alter vpl acmag=0
alter ipm acmag=1
alter ipi acmag=1
alter ipl acmag=1
ac dec 20 10k 100g
wrdata probe_run2.txt v(pm) i(vpm) v(pi) i(vpi) v(pl) i(vpl)
.endc
.end
