*------------------------------------------------------------------------------
* regard_bias.spice   Bias string with the 4-bit trim segment
*------------------------------------------------------------------------------
.subckt regard_bias vdd vss trim0 trim1 trim2 trim3 nbias sense

* upper string, vdd to sense
* 28 unit bars. Its drop sets the detector's source-gate voltage, alpha = 0.76
* of (vdd - nbias) at code 0.
XRT1    vdd   st1   vss  rppd  w=0.5u  l=65u   b=0
XRT2    st1   st2   vss  rppd  w=0.5u  l=65u   b=0
XRT3    st2   st3   vss  rppd  w=0.5u  l=65u   b=0
XRT4    st3   st4   vss  rppd  w=0.5u  l=65u   b=0
XRT5    st4   st5   vss  rppd  w=0.5u  l=65u   b=0
XRT6    st5   st6   vss  rppd  w=0.5u  l=65u   b=0
XRT7    st6   st7   vss  rppd  w=0.5u  l=65u   b=0
XRT8    st7   st8   vss  rppd  w=0.5u  l=65u   b=0
XRT9    st8   st9   vss  rppd  w=0.5u  l=65u   b=0
XRT10   st9   st10  vss  rppd  w=0.5u  l=65u   b=0
XRT11   st10  st11  vss  rppd  w=0.5u  l=65u   b=0
XRT12   st11  st12  vss  rppd  w=0.5u  l=65u   b=0
XRT13   st12  st13  vss  rppd  w=0.5u  l=65u   b=0
XRT14   st13  st14  vss  rppd  w=0.5u  l=65u   b=0
XRT15   st14  st15  vss  rppd  w=0.5u  l=65u   b=0
XRT16   st15  st16  vss  rppd  w=0.5u  l=65u   b=0
XRT17   st16  st17  vss  rppd  w=0.5u  l=65u   b=0
XRT18   st17  st18  vss  rppd  w=0.5u  l=65u   b=0
XRT19   st18  st19  vss  rppd  w=0.5u  l=65u   b=0
XRT20   st19  st20  vss  rppd  w=0.5u  l=65u   b=0
XRT21   st20  st21  vss  rppd  w=0.5u  l=65u   b=0
XRT22   st21  st22  vss  rppd  w=0.5u  l=65u   b=0
XRT23   st22  st23  vss  rppd  w=0.5u  l=65u   b=0
XRT24   st23  st24  vss  rppd  w=0.5u  l=65u   b=0
XRT25   st24  st25  vss  rppd  w=0.5u  l=65u   b=0
XRT26   st25  st26  vss  rppd  w=0.5u  l=65u   b=0
XRT27   st26  st27  vss  rppd  w=0.5u  l=65u   b=0
XRT28   st27  sense vss  rppd  w=0.5u  l=65u   b=0

* lower string, sense to the trim segment
XRB1    sense sb1   vss  rppd  w=0.5u  l=65u   b=0     $ two fixed units centre code 0 on the pairings' spread
XRB2    sb1   tseg  vss  rppd  w=0.5u  l=65u   b=0

* trim segment, (7 - t) units in the string
* One unit moves the release by 47-60 mV over the pairings of transistor and
* resistor corner, so 15 steps span their 0.67 V untrimmed spread.
XRU8A   tseg  t8a   vss  rppd  w=0.5u  l=65u   b=0
XRU8B   t8a   t8b   vss  rppd  w=0.5u  l=65u   b=0
XRU8C   t8b   t8c   vss  rppd  w=0.5u  l=65u   b=0
XRU8D   t8c   t8d   vss  rppd  w=0.5u  l=65u   b=0
XRU8E   t8d   t8e   vss  rppd  w=0.5u  l=65u   b=0
XRU8F   t8e   t8f   vss  rppd  w=0.5u  l=65u   b=0
XRU8G   t8f   t8g   vss  rppd  w=0.5u  l=65u   b=0
XRU8H   t8g   t4    vss  rppd  w=0.5u  l=65u   b=0
XRU4A   t4    t4a   vss  rppd  w=0.5u  l=65u   b=0
XRU4B   t4a   t4b   vss  rppd  w=0.5u  l=65u   b=0
XRU4C   t4b   t4c   vss  rppd  w=0.5u  l=65u   b=0
XRU4D   t4c   t2    vss  rppd  w=0.5u  l=65u   b=0
XRU2A   t2    t2a   vss  rppd  w=0.5u  l=65u   b=0
XRU2B   t2a   t1    vss  rppd  w=0.5u  l=65u   b=0
XRU1A   t1    nbias vss  rppd  w=0.5u  l=65u   b=0

* trim switches
* Equal and wide, so that the on-resistance left in the string (under 0.6 kOhm
* a switch, under 2 % of a 33 kOhm unit) barely changes from code to code.
XMS8    tseg  trim3b t4    vss  sg13_hv_nmos w=8u    l=0.45u ng=2
XMS4    t4    trim2  t2    vss  sg13_hv_nmos w=8u    l=0.45u ng=2
XMS2    t2    trim1  t1    vss  sg13_hv_nmos w=8u    l=0.45u ng=2
XMS1    t1    trim0  nbias vss  sg13_hv_nmos w=8u    l=0.45u ng=2

* trim3 inverter, static, drives the 8-unit switch
XMI3P   trim3b trim3 vdd   vdd  sg13_hv_pmos w=0.5u  l=0.5u  ng=1   $ static, so minimum size
XMI3N   trim3b trim3 vss   vss  sg13_hv_nmos w=0.5u  l=0.5u  ng=1

* bias diode
* Long channel keeps its gate-source voltage near 0.9 V at 2 uA.
XMB     nbias nbias vss   vss  sg13_hv_nmos w=2u    l=4u   ng=1
.ends
