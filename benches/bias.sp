wt_bias bench: output currents and supply current, enabled and disabled
* ------------------------------------------------------------------------------
* bias.sp    Bias output currents into stand-in loads
* ------------------------------------------------------------------------------

.include ../ip/wt_bias.sp

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vsup  vs   0    {vdd}
rsup  vs   vdd  0.2

* bias block supply, measured apart from the loads
vmdd  vdd  vddb 0

iref  vdd  irp  20u
rref  vdd  irp  1meg
vmir  irp  iref 0

ven   ens  0    pwl(0 0 20n 0 21n {vdd})
ren   ens  en   1k

xdut  iref en   ipo  ido  ioo  ibo  ito  vddb 0  wt_bias

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* ipre into the core pre-bias replica, through its switch held on
vmpre ipo  ipl  0
xmip  ipl  0    vgl  vdd   sg13_lv_pmos  w=10u  l=0.13u ng=2
xmrp  vgl  vgl  srp  0     sg13_lv_nmos  w=120u l=0.3u  ng=24
xrrp  srp  srs  0    rppd  w=2u  l=3.5u
xmrs  srs  vdd  0    0     sg13_lv_nmos  w=10u  l=0.13u ng=2

* idet into the detector diode
vmdet ido  idl  0
xmdl  idl  idl  0    0     sg13_lv_nmos  w=1u   l=4u

* iota from the OTA pMOS diode
vmota ial  ioo  0
xmol  ial  ial  vdd  vdd   sg13_lv_pmos  w=4u   l=1u

* itune from the tuning port's pMOS diode
vmtun itl  ito  0
xmtl  itl  itl  vdd  vdd   sg13_lv_pmos  w=8u   l=1u

* ibuf into the buffer replica diode and its rppd drop
vmbuf ibo  ibl  0
xmbl  ibl  ibl  bsl  0     sg13_lv_nmos  w=20u  l=0.13u ng=4
xrbl  bsl  0    0    rppd  w=1u  l=16u

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
save vmdd#branch vmir#branch vmpre#branch vmdet#branch vmota#branch vmbuf#branch vmtun#branch ipo ioo ibo en vdd
tran 0.1n 300n

* disabled, before en rises
meas tran idd_off avg vmdd#branch from=10n to=19n
meas tran iref_off avg vmir#branch from=10n to=19n

* enabled
meas tran ipre avg vmpre#branch from=250n to=300n
meas tran idet avg vmdet#branch from=250n to=300n
meas tran iota avg vmota#branch from=250n to=300n
meas tran itune avg vmtun#branch from=250n to=300n
meas tran ibuf avg vmbuf#branch from=250n to=300n
meas tran idd_on avg vmdd#branch from=250n to=300n
meas tran iref_on avg vmir#branch from=250n to=300n
meas tran vpre avg v(ipo) from=250n to=300n
meas tran vota avg v(ioo) from=250n to=300n
meas tran vbuf avg v(ibo) from=250n to=300n

* ipre settling from the 50% point of en
meas tran vddv avg v(vdd) from=250n to=300n
let en_half = vddv/2
let pre_90  = 0.9*ipre
meas tran t_en when v(en)=$&en_half rise=1
meas tran t_pre when vmpre#branch=$&pre_90 rise=1

let ipre_ua     = ipre*1e6
let idet_ua     = idet*1e6
let iota_ua     = iota*1e6
let itune_ua    = itune*1e6
let ibuf_ua     = ibuf*1e6
let idd_on_ua   = (idd_on + iref_on)*1e6
let overhead_ua = (idd_on + iref_on - ipre - idet - ibuf)*1e6
let idd_off_na  = idd_off*1e9
let iref_off_ua = iref_off*1e6
let ipre_node_v = vpre
let iota_node_v = vota
let ibuf_node_v = vbuf
let ipre_ns     = (t_pre - t_en)*1e9
print ipre_ua idet_ua iota_ua itune_ua ibuf_ua idd_on_ua overhead_ua idd_off_na iref_off_ua
print ipre_node_v iota_node_v ibuf_node_v ipre_ns
.endc

.end
