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

* replica units on each copy's VBP, supplied through a copy of VDD
esensevdd sensevdd 0 vdd 0 1
xsensemn sensem sensem 0 0 sg13_lv_nmos w=5u l=0.2u ng=2
xsensemp sensem vbpm sensevdd sensevdd sg13_lv_pmos w=11u l=0.2u ng=2
xsensein sensei sensei 0 0 sg13_lv_nmos w=5u l=0.2u ng=2
xsenseip sensei vbpi sensevdd sensevdd sg13_lv_pmos w=11u l=0.2u ng=2
xsenseln sensel sensel 0 0 sg13_lv_nmos w=5u l=0.2u ng=2
xsenselp sensel vbpl sensevdd sensevdd sg13_lv_pmos w=11u l=0.2u ng=2

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* unit currents at the DC point, from a replica unit on each copy's VBP
op
let unit_m_ua = 1e6 * abs(@n.xsensemp.nsg13_lv_pmos[ids])
echo "unit_m_ua = $&unit_m_ua"
if unit_m_ua < 37.1
  echo "unit current $&unit_m_ua uA is below 80% of its lowest design value"
  quit 1
end
let unit_i_ua = 1e6 * abs(@n.xsenseip.nsg13_lv_pmos[ids])
echo "unit_i_ua = $&unit_i_ua"
if unit_i_ua < 37.1
  echo "unit current $&unit_i_ua uA is below 80% of its lowest design value"
  quit 1
end
let unit_l_ua = 1e6 * abs(@n.xsenselp.nsg13_lv_pmos[ids])
echo "unit_l_ua = $&unit_l_ua"
if unit_l_ua < 37.1
  echo "unit current $&unit_l_ua uA is below 80% of its lowest design value"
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
