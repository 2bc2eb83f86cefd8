array block: write-read pattern and standby current of wwb_array

* supplies, drivers on their own rail
VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
VWELL vwell 0 -0.60

XARR vdd 0 vwell xarr_wwla xarr_wwlr xarr_rwla xarr_foota xarr_preb xarr_wea xarr_da
+ xarr_wer xarr_de xarr_do xarr_rda wwb_array

.include array/pattern_t5.inc

* start every cell in a stable state
* a symmetric cell can settle at its metastable point in the operating point and draw crowbar current
.nodeset v(xarr.xa.q)=0 v(xarr.xa.qb)={vdd} v(xarr.xr1.q)=0 v(xarr.xr1.qb)={vdd} v(xarr.xr2.q)=0 v(xarr.xr2.qb)={vdd} v(xarr.xr3.q)=0 v(xarr.xr3.qb)={vdd}
.nodeset v(xarr.xr4.q)=0 v(xarr.xr4.qb)={vdd} v(xarr.xr5.q)=0 v(xarr.xr5.qb)={vdd} v(xarr.xr6.q)=0 v(xarr.xr6.qb)={vdd} v(xarr.xr7.q)=0 v(xarr.xr7.qb)={vdd}
.nodeset v(xarr.xr8.q)=0 v(xarr.xr8.qb)={vdd} v(xarr.xr9.q)=0 v(xarr.xr9.qb)={vdd} v(xarr.xr10.q)=0 v(xarr.xr10.qb)={vdd} v(xarr.xr11.q)=0 v(xarr.xr11.qb)={vdd}
.nodeset v(xarr.xr12.q)=0 v(xarr.xr12.qb)={vdd} v(xarr.xr13.q)=0 v(xarr.xr13.qb)={vdd} v(xarr.xr14.q)=0 v(xarr.xr14.qb)={vdd} v(xarr.xr15.q)=0 v(xarr.xr15.qb)={vdd}
.nodeset v(xarr.xc1.q)=0 v(xarr.xc1.qb)={vdd} v(xarr.xc2.q)=0 v(xarr.xc2.qb)={vdd} v(xarr.xc3.q)=0 v(xarr.xc3.qb)={vdd} v(xarr.xc4.q)=0 v(xarr.xc4.qb)={vdd}
.nodeset v(xarr.xc5.q)=0 v(xarr.xc5.qb)={vdd} v(xarr.xc6.q)=0 v(xarr.xc6.qb)={vdd} v(xarr.xc7.q)=0 v(xarr.xc7.qb)={vdd} v(xarr.xc8.q)=0 v(xarr.xc8.qb)={vdd}
.nodeset v(xarr.xc9.q)=0 v(xarr.xc9.qb)={vdd} v(xarr.xc10.q)=0 v(xarr.xc10.qb)={vdd} v(xarr.xc11.q)=0 v(xarr.xc11.qb)={vdd} v(xarr.xc12.q)=0 v(xarr.xc12.qb)={vdd}
.nodeset v(xarr.xc13.q)=0 v(xarr.xc13.qb)={vdd} v(xarr.xc14.q)=0 v(xarr.xc14.qb)={vdd} v(xarr.xc15.q)=0 v(xarr.xc15.qb)={vdd}
.nodeset v(xarr.xl0.q)=0 v(xarr.xl0.qb)={vdd} v(xarr.xl1.q)={vdd} v(xarr.xl1.qb)=0

.save i(vdd) i(vwell)

.control
tran 10n 11u

* standby before the pattern
meas tran idd_avg avg i(vdd) from=3u to=5u > /dev/null
meas tran iwell_avg avg i(vwell) from=3u to=5u > /dev/null
let idd_standby_na = -idd_avg * 1e9
let iwell_na = iwell_avg * 1e9
echo "idd_standby_na = $&idd_standby_na"
echo "iwell_na = $&iwell_na"
.include array/pattern_t5_check.inc

* shallow end of the span
alter vwell dc=-0.45
tran 10n 11u
.include array/pattern_t5_check_045.inc

* deep end of the span
alter vwell dc=-0.75
tran 10n 11u
.include array/pattern_t5_check_075.inc
.endc

.end
