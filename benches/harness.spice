*------------------------------------------------------------------------------
* harness.spice   Supply impedance, meter, macro and output load
*------------------------------------------------------------------------------
* Needs the supply source's node src; includes benches/trim_pins.spice for the
* ties of the code in force. The core supply follows the parameter vdd_lv; a
* bench may rewrite VLV's pwl from its control block.

.param vdd_lv=1.2

* supply, 2 ohm and 100 pF at the pin
RSRC    src   vddp  2
CSUP    vddp  0     100p
VMETER  vddp  vddm  0
EHALF   half  0     vddp 0 0.5

* core supply, the same 2 ohm and 100 pF, up in 1 us from the start
VLV     srclv 0     pwl(0 0 1u {vdd_lv})
RLV     srclv vlvp  2
CLV     vlvp  0     100p
VMETLV  vlvp  vlvm  0
EHALFLV halflv 0    vlvp 0 0.5

* macro and load
XDUT    vddm  0  t0 t1 t2 t3  por_n  vlvm por_n_lv por_lv  regard
XLP     load  por_n vddp vddp sg13_hv_pmos w=2u l=0.5u
XLN     load  por_n 0    0    sg13_hv_nmos w=1u l=0.5u
CLOAD   por_n 0     20f

* core loads, an sg13_lv inverter and 20 fF each
XLPN    loadn por_n_lv vlvp vlvp sg13_lv_pmos w=1.12u l=0.13u
XLNN    loadn por_n_lv 0    0    sg13_lv_nmos w=0.74u l=0.13u
CLOADN  por_n_lv 0     20f
XLPR    loadr por_lv   vlvp vlvp sg13_lv_pmos w=1.12u l=0.13u
XLNR    loadr por_lv   0    0    sg13_lv_nmos w=0.74u l=0.13u
CLOADR  por_lv   0     20f

.include trim_pins.spice
