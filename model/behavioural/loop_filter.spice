* ----------------------------------------------------------------------------
* loop_filter.spice   Behavioural loop filter and calibration switch
* ----------------------------------------------------------------------------

.subckt loop_filter vctrl vcal cal_en vdd vss
+ r=14k c1=32p c2=2.5p ron=1k

* Filter
RZERO  vctrl   vc1    {r}
C1     vc1     vss    {c1}
C2     vctrl   vss    {c2}

* Calibration switch
SCAL   vctrl   vcal   cal_en vss  calswitch
.model calswitch sw(vt=0.9 vh=0.1 ron={ron} roff=1e12)

.ends loop_filter
