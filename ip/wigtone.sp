* ------------------------------------------------------------------------------
* wigtone.sp    Top level of the 2.4 GHz class-C LO
* ------------------------------------------------------------------------------

.subckt wigtone lp ln ct lop lon en b0 b1 b2 vtune vref iref vdd vss

* ------------------------------------------------------------------------------
* Tank
* ------------------------------------------------------------------------------

xcore lp   ln   vg   vc   win  winb ipre en   vdd  vss wt_core
xbank lp   ln   b0   b1   b2   vdd  vss             wt_bank
xvar  lp   ln   t0   t1   t2   t3   t4   t5   vdd  wt_varactor

* ------------------------------------------------------------------------------
* Amplitude loop
* ------------------------------------------------------------------------------

xdet  lp   ln   ct   vref vfb  vset idet vdd  vss   wt_detector
xota  vfb  vset vc   win  winb iota en   vdd  vss   wt_ota

* ------------------------------------------------------------------------------
* LO buffer and bias
* ------------------------------------------------------------------------------

xbuf  lp   ln   lop  lon  ibuf vdd  vss             wt_buffer
xbias iref en   ipre idet iota ibuf itune vdd vss   wt_bias

* ------------------------------------------------------------------------------
* Tuning port
* ------------------------------------------------------------------------------

xtune vtune itune t0   t1   t2   t3   t4   t5   vdd  vss  wt_tune

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* tank routing between the drawn core and bank and the varactors, detector
* and buffer; the wiring inside the drawn blocks comes from their extraction
cwlp  lp   vss  100f
cwln  ln   vss  100f

* loop and bias routing
cwvg  vg   vss  20f
cwvc  vc   vss  10f
cwfb  vfb  vss  10f
cwst  vset vss  10f
cwlo  lop  vss  30f
cwlo2 lon  vss  30f

.ends wigtone
