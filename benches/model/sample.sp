arbor-hold model parameters, the amplifier's sampled level of a 1 at the strobe

* CIRCUIT
* A read of the extracted column as calibration reads the replica: row 0 holds 1 and every other
* row 0, and RWL0 sinks 16 more cells of 1 through its driver. The model bench passes the time
* from RWL falling to the strobe from the control deck, and SAE rises then.
xcol VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ RWL0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD 0 PRE_N SAE VREF Q VDD VDD 0 column
xdrv LOW_N HIGH_N VDD RWL0 VDD 0 wordline_driver
crwl RWL0 0 10f
xl1 VDD 0 VDD RWL0 VDD VDD VDD 0 bitcell
xl2 VDD 0 VDD RWL0 VDD VDD VDD 0 bitcell
xl3 VDD 0 VDD RWL0 VDD VDD VDD 0 bitcell
xl4 VDD 0 VDD RWL0 VDD VDD VDD 0 bitcell
xl5 VDD 0 VDD RWL0 VDD VDD VDD 0 bitcell
xl6 VDD 0 VDD RWL0 VDD VDD VDD 0 bitcell
xl7 VDD 0 VDD RWL0 VDD VDD VDD 0 bitcell
xl8 VDD 0 VDD RWL0 VDD VDD VDD 0 bitcell
xl9 VDD 0 VDD RWL0 VDD VDD VDD 0 bitcell
xl10 VDD 0 VDD RWL0 VDD VDD VDD 0 bitcell
xl11 VDD 0 VDD RWL0 VDD VDD VDD 0 bitcell
xl12 VDD 0 VDD RWL0 VDD VDD VDD 0 bitcell
xl13 VDD 0 VDD RWL0 VDD VDD VDD 0 bitcell
xl14 VDD 0 VDD RWL0 VDD VDD VDD 0 bitcell
xl15 VDD 0 VDD RWL0 VDD VDD VDD 0 bitcell
xl16 VDD 0 VDD RWL0 VDD VDD VDD 0 bitcell
vdd VDD 0 {vdd}
vref VREF_S 0 {vdd*83/96}
rref VREF_S VREF 500
* carries the window into the measures
vwindow WINDOW 0 {window_ns}

* STIMULUS
* Precharge ends at 1.5 ns and both selects fall at 2 ns. SAE rises the window after RWL, with
* the row driver's delay from the cell deck, and the measures check how close it came.
vpre PRE_S 0 pwl(0 0 1.5n 0 1.7n {vdd})
rpre PRE_S PRE_N 500
vlow LOW_S 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
rlow LOW_S LOW_N 500
vhigh HIGH_S 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
rhigh HIGH_S HIGH_N 500
vsae SAE_S 0 pwl(0 0 {2.1n+(row_delay_ns+window_ns)*1n-75p} 0 {2.1n+(row_delay_ns+window_ns)*1n+75p} {vdd})
rsae SAE_S SAE 100
.ic v(xcol.xcell0.sn)={vdd} v(xcol.xcell0.fp)=0
.ic v(xcol.xcell1.sn)=0 v(xcol.xcell1.fp)={vdd} v(xcol.xcell2.sn)=0 v(xcol.xcell2.fp)={vdd}
.ic v(xcol.xcell3.sn)=0 v(xcol.xcell3.fp)={vdd} v(xcol.xcell4.sn)=0 v(xcol.xcell4.fp)={vdd}
.ic v(xcol.xcell5.sn)=0 v(xcol.xcell5.fp)={vdd} v(xcol.xcell6.sn)=0 v(xcol.xcell6.fp)={vdd}
.ic v(xcol.xcell7.sn)=0 v(xcol.xcell7.fp)={vdd} v(xcol.xcell8.sn)=0 v(xcol.xcell8.fp)={vdd}
.ic v(xcol.xcell9.sn)=0 v(xcol.xcell9.fp)={vdd} v(xcol.xcell10.sn)=0 v(xcol.xcell10.fp)={vdd}
.ic v(xcol.xcell11.sn)=0 v(xcol.xcell11.fp)={vdd} v(xcol.xcell12.sn)=0 v(xcol.xcell12.fp)={vdd}
.ic v(xcol.xcell13.sn)=0 v(xcol.xcell13.fp)={vdd} v(xcol.xcell14.sn)=0 v(xcol.xcell14.fp)={vdd}
.ic v(xcol.xcell15.sn)=0 v(xcol.xcell15.fp)={vdd}
.ic v(xl1.sn)={vdd} v(xl1.fp)=0 v(xl2.sn)={vdd} v(xl2.fp)=0 v(xl3.sn)={vdd} v(xl3.fp)=0
.ic v(xl4.sn)={vdd} v(xl4.fp)=0 v(xl5.sn)={vdd} v(xl5.fp)=0 v(xl6.sn)={vdd} v(xl6.fp)=0
.ic v(xl7.sn)={vdd} v(xl7.fp)=0 v(xl8.sn)={vdd} v(xl8.fp)=0 v(xl9.sn)={vdd} v(xl9.fp)=0
.ic v(xl10.sn)={vdd} v(xl10.fp)=0 v(xl11.sn)={vdd} v(xl11.fp)=0 v(xl12.sn)={vdd} v(xl12.fp)=0
.ic v(xl13.sn)={vdd} v(xl13.fp)=0 v(xl14.sn)={vdd} v(xl14.fp)=0 v(xl15.sn)={vdd} v(xl15.fp)=0
.ic v(xl16.sn)={vdd} v(xl16.fp)=0

.tran 10p {4n+window_ns*1n} uic
.save v(vdd) v(window) v(rwl0) v(sae) v(vref) v(xcol.rbl) v(xcol.xsa.sample_rbl) v(xcol.xsa.sample_ref)

.control
run
.endc
.include measures/sample.inc

.end
