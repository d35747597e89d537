*------------------------------------------------------------------------------
* regard_bias.spice   Bias string with the 4-bit trim segment
*------------------------------------------------------------------------------
.subckt regard_bias vdd vss trim0 trim1 trim2 trim3 nbias sense

* upper string, vdd to sense
* Its drop sets the detector's source-gate voltage, alpha = 0.74 of (vdd - nbias).
XRT1A   vdd   st1a  vss  rppd  w=0.5u  l=45u   b=0     $ a 180 um unit as four 45 um bars, one array of equal bars
XRT1B   st1a  st1b  vss  rppd  w=0.5u  l=45u   b=0
XRT1C   st1b  st1c  vss  rppd  w=0.5u  l=45u   b=0
XRT1D   st1c  st1   vss  rppd  w=0.5u  l=45u   b=0
XRT2A   st1   st2a  vss  rppd  w=0.5u  l=45u   b=0
XRT2B   st2a  st2b  vss  rppd  w=0.5u  l=45u   b=0
XRT2C   st2b  st2c  vss  rppd  w=0.5u  l=45u   b=0
XRT2D   st2c  st2   vss  rppd  w=0.5u  l=45u   b=0
XRT3A   st2   st3a  vss  rppd  w=0.5u  l=45u   b=0
XRT3B   st3a  st3b  vss  rppd  w=0.5u  l=45u   b=0
XRT3C   st3b  st3c  vss  rppd  w=0.5u  l=45u   b=0
XRT3D   st3c  st3   vss  rppd  w=0.5u  l=45u   b=0
XRT4A   st3   st4a  vss  rppd  w=0.5u  l=45u   b=0
XRT4B   st4a  st4b  vss  rppd  w=0.5u  l=45u   b=0
XRT4C   st4b  st4c  vss  rppd  w=0.5u  l=45u   b=0
XRT4D   st4c  st4   vss  rppd  w=0.5u  l=45u   b=0
XRT5A   st4   st5a  vss  rppd  w=0.5u  l=45u   b=0
XRT5B   st5a  st5b  vss  rppd  w=0.5u  l=45u   b=0
XRT5C   st5b  st5c  vss  rppd  w=0.5u  l=45u   b=0
XRT5D   st5c  st5   vss  rppd  w=0.5u  l=45u   b=0
XRT6A   st5   st6a  vss  rppd  w=0.5u  l=45u   b=0
XRT6B   st6a  st6b  vss  rppd  w=0.5u  l=45u   b=0
XRT6C   st6b  st6c  vss  rppd  w=0.5u  l=45u   b=0
XRT6D   st6c  st6   vss  rppd  w=0.5u  l=45u   b=0
XRT7A   st6   st7a  vss  rppd  w=0.5u  l=45u   b=0
XRT7B   st7a  st7b  vss  rppd  w=0.5u  l=45u   b=0
XRT7C   st7b  st7c  vss  rppd  w=0.5u  l=45u   b=0
XRT7D   st7c  st7   vss  rppd  w=0.5u  l=45u   b=0
XRT8A   st7   st8a  vss  rppd  w=0.5u  l=45u   b=0
XRT8B   st8a  st8b  vss  rppd  w=0.5u  l=45u   b=0
XRT8C   st8b  st8c  vss  rppd  w=0.5u  l=45u   b=0
XRT8D   st8c  st8   vss  rppd  w=0.5u  l=45u   b=0
XRT9A   st8   st9a  vss  rppd  w=0.5u  l=45u   b=0
XRT9B   st9a  st9b  vss  rppd  w=0.5u  l=45u   b=0
XRT9C   st9b  st9c  vss  rppd  w=0.5u  l=45u   b=0
XRT9D   st9c  st9   vss  rppd  w=0.5u  l=45u   b=0
XRT10A  st9   st10a vss  rppd  w=0.5u  l=45u   b=0
XRT10B  st10a st10b vss  rppd  w=0.5u  l=45u   b=0
XRT10C  st10b st10c vss  rppd  w=0.5u  l=45u   b=0
XRT10D  st10c sense vss  rppd  w=0.5u  l=45u   b=0

* lower string, sense to the trim segment
XRB1    sense sb1   vss  rppd  w=0.5u  l=45u   b=0     $ six fixed units put the tt release at code 0 near 2.73 V
XRB2    sb1   sb2   vss  rppd  w=0.5u  l=45u   b=0
XRB3    sb2   sb3   vss  rppd  w=0.5u  l=45u   b=0
XRB4    sb3   sb4   vss  rppd  w=0.5u  l=45u   b=0
XRB5    sb4   sb5   vss  rppd  w=0.5u  l=45u   b=0
XRB6    sb5   tseg  vss  rppd  w=0.5u  l=45u   b=0

* trim segment, (7 - t) units in the string
* One unit moves the release by about 37 mV, and a unit below sense moves it linearly.
XRU8A   tseg  t8a   vss  rppd  w=0.5u  l=45u   b=0
XRU8B   t8a   t8b   vss  rppd  w=0.5u  l=45u   b=0
XRU8C   t8b   t8c   vss  rppd  w=0.5u  l=45u   b=0
XRU8D   t8c   t8d   vss  rppd  w=0.5u  l=45u   b=0
XRU8E   t8d   t8e   vss  rppd  w=0.5u  l=45u   b=0
XRU8F   t8e   t8f   vss  rppd  w=0.5u  l=45u   b=0
XRU8G   t8f   t8g   vss  rppd  w=0.5u  l=45u   b=0
XRU8H   t8g   t4    vss  rppd  w=0.5u  l=45u   b=0
XRU4A   t4    t4a   vss  rppd  w=0.5u  l=45u   b=0
XRU4B   t4a   t4b   vss  rppd  w=0.5u  l=45u   b=0
XRU4C   t4b   t4c   vss  rppd  w=0.5u  l=45u   b=0
XRU4D   t4c   t2    vss  rppd  w=0.5u  l=45u   b=0
XRU2A   t2    t2a   vss  rppd  w=0.5u  l=45u   b=0
XRU2B   t2a   t1    vss  rppd  w=0.5u  l=45u   b=0
XRU1A   t1    nbias vss  rppd  w=0.5u  l=45u   b=0

* trim switches
* Equal and wide, so that the on-resistance left in the string (under 0.6 kOhm
* a switch, 2.5 % of a unit) barely changes from code to code.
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
