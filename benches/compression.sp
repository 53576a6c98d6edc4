robdrv 1 dB compression at 500 MHz

.include $ROOT/cells/robdrv.sp

vdd vdd 0 {vdd}
vsrc src 0 dc 0 sin(0 1m 500meg)
rsrc src in 50
xdut vdd 0 in out vdd robdrv
cload out 0 1p

* replica unit on VBP, supplied through a copy of VDD
esensevdd sensevdd 0 vdd 0 1
xsensen sense sense 0 0 sg13_lv_nmos w=5u l=0.2u ng=2
xsensep sense xdut.vbp sensevdd sensevdd sg13_lv_pmos w=11u l=0.2u ng=2

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* unit current at the DC point, from the replica on VBP
op
let unit_ua = 1e6 * abs(@n.xsensep.nsg13_lv_pmos[ids])
echo "unit_ua = $&unit_ua"
if unit_ua < 37.1
  echo "unit current $&unit_ua uA is below 80% of its lowest design value"
  quit 1
end

echo "# source_v file" > compression_levels.txt

* sweep the source, one waveform file a level
* The post script takes the fundamentals over the last 10 ns (five periods).
foreach level 0.002 0.005 0.01 0.016 0.024 0.034 0.048 0.068 0.1 0.15 0.22
  alter @vsrc[sin] = [ 0 $level 500meg ]
  tran 1p 20n 0 20p
  wrdata compression_{$level}.txt v(in) v(out)
  echo "$level compression_{$level}.txt" >> compression_levels.txt
end
.endc
.end
