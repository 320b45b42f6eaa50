wt_buffer bench: LO swing at the mixer quad gates, tail headroom and load
* ------------------------------------------------------------------------------
* buffer.sp    CML buffer driven from the tank into the mixer quad
* ------------------------------------------------------------------------------

.include ../ip/wt_buffer.sp
.include mixer_quad.sp

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vsup  vdd  0    {vdd}
rsup  vdd  vdd1 0.2

* wt_bias output
ibuf  vdd1 ibuf 50u
rbuf  vdd1 ibuf 1meg

* Tank nodes at vdd with a 500 mV differential peak at 2.44 GHz. The AC values
* serve the input capacitance at the DC point.
vlp   srcp 0    dc {vdd} ac 0.5     sin({vdd} 0.25 2.44g 0 0 0)
vln   srcn 0    dc {vdd} ac 0.5 180 sin({vdd} 0.25 2.44g 0 0 180)
rlp   srcp lp   100
rln   srcn ln   100

xbuf  lp   ln   lop  lon  ibuf vdd1 0   wt_buffer

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------

* estimated wire load of the top level
cwp   lop  0    30f
cwn   lon  0    30f

vbias vbs  0    0.75
rbias vbs  vbias 1k
vchan vcs  0    0.3
rchan vcs  vchan 50
xmix  lop  lon  vbias vchan mixer_quad

.save v(lp) v(xmix.gp) v(xmix.gn) v(vchan) i(vsup) i(vlp)
.save @n.xbuf.xmt.nsg13_lv_nmos[vds] @n.xbuf.xmt.nsg13_lv_nmos[vdss]

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Input capacitance per tank node
* ------------------------------------------------------------------------------

op
let quad_vth = @n.xmix.xm1.nsg13_lv_nmos[vth]
set vth_quad = "$&quad_vth"

ac lin 1 2.44g 2.44g
let buf_cin_ff = 1e15*imag(-i(vlp)/v(lp))/(2*pi*2.44e9)
print buf_cin_ff

* ------------------------------------------------------------------------------
* LO swing, tail headroom, supply current and quad bias
* ------------------------------------------------------------------------------

* The quad's coupling caps settle with 10 ns time constants once the buffer
* switches, so every figure is read over the last ten LO periods of 60 ns.
tran 1p 60n 0 1p
let lo = v(xmix.gp) - v(xmix.gn)
meas tran lo_max max lo from=55.9016n to=60n
meas tran lo_min min lo from=55.9016n to=60n
let lo_mv = 1000*(lo_max - lo_min)/2

let tail_margin = 1000*(@n.xbuf.xmt.nsg13_lv_nmos[vds] - @n.xbuf.xmt.nsg13_lv_nmos[vdss])
meas tran buf_tail_margin_mv min tail_margin from=55.9016n to=60n

let isup = -1000*i(vsup)
meas tran buf_ma avg isup from=55.9016n to=60n

let quad_vgs = 1000*(v(xmix.gp) - v(vchan))
meas tran buf_quad_vgs_mv avg quad_vgs from=55.9016n to=60n

let above = 100*((v(xmix.gp) - v(vchan)) gt $vth_quad)
meas tran buf_quad_on_pct avg above from=55.9016n to=60n

print lo_mv
.endc

.end
