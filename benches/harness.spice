*------------------------------------------------------------------------------
* harness.spice   Supply impedance, meter, macro and output load
*------------------------------------------------------------------------------
* Needs the supply source's node src; includes benches/trim_pins.spice for the
* ties of the code in force.

* supply, 2 ohm and 100 pF at the pin
RSRC    src   vddp  2
CSUP    vddp  0     100p
VMETER  vddp  vddm  0
EHALF   half  0     vddp 0 0.5

* macro and load
XDUT    vddm  0  t0 t1 t2 t3  por_n  regard
XLP     load  por_n vddp vddp sg13_hv_pmos w=2u l=0.5u
XLN     load  por_n 0    0    sg13_hv_nmos w=1u l=0.5u
CLOAD   por_n 0     20f

.include trim_pins.spice
