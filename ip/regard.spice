*------------------------------------------------------------------------------
* regard.spice   REGARD power-on and brown-out reset, top cell
*------------------------------------------------------------------------------
.include regard_bias.spice
.include regard_detector.spice
.include regard_hyst.spice
.include regard_filter.spice
.include regard_schmitt.spice
.include regard_stretch.spice
.include regard_shifter.spice

.subckt regard vdd vss trim0 trim1 trim2 trim3 por_n vdd_lv por_n_lv por_lv

* blocks
XBIAS   vdd vss trim0 trim1 trim2 trim3 nbias sense   regard_bias
XDET    vdd vss sense det fb                          regard_detector
XHYST   vdd vss det fb nbias detb                     regard_hyst
XFILT   vdd vss detb nbias filt pd                    regard_filter
XSCHM   vdd vss filt por_n                            regard_schmitt
XBO     vdd vss nbias pd detb filt por_n              regard_stretch
XLS     vdd vss vdd_lv por_n por_n_lv por_lv          regard_shifter

.ends
