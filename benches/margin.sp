arbor-hold read margin, replica and four data columns, code search and read

.include ../spice/column.spice
.include ../spice/control.spice
.include ../spice/row_decoder.spice

* CONTROL AND ROWS
* The strobe comes from the control's own delay chain, so it moves with the corner.
xctl CLK SLEEP 0 RE A0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ RA0 RA1 RA2 RA3
+ DX0 DX1 DX2 DX3 DX4 DX5 DX6 DX7 DX8 DX9 DX10 DX11 DX12 DX13 DX14 DX15
+ WEN WWL_EN WAL_EN RWL_EN PRE_N SAE LADDER_EN VDD 0 control
xrdec RA0 RA1 RA2 RA3 RWL_EN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD 0 row_decoder
vdd VDD 0 {vdd}
xfb SLEEP FBVDD VDD 0 feedback_supply

* COLUMNS
* Row 0 holds 1 and row 1 holds 0 in the replica and four data columns, every other row 1.
xrep VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD WEN PRE_N SAE VREF QR FBVDD VDD 0 column
xout_qr QR 0 0 VDD VDD DOUT_QR sky130_fd_sc_hd__buf_2
xcol0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD WEN PRE_N SAE VREF Q0 FBVDD VDD 0 column
xout_q0 Q0 0 0 VDD VDD DOUT_Q0 sky130_fd_sc_hd__buf_2
xcol1 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD WEN PRE_N SAE VREF Q1 FBVDD VDD 0 column
xout_q1 Q1 0 0 VDD VDD DOUT_Q1 sky130_fd_sc_hd__buf_2
xcol2 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD WEN PRE_N SAE VREF Q2 FBVDD VDD 0 column
xout_q2 Q2 0 0 VDD VDD DOUT_Q2 sky130_fd_sc_hd__buf_2
xcol3 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD WEN PRE_N SAE VREF Q3 FBVDD VDD 0 column
xout_q3 Q3 0 0 VDD VDD DOUT_Q3 sky130_fd_sc_hd__buf_2

* OTHER COLUMNS
* The read devices of the other twelve columns in rows 0 and 1, each pair on a bitline with
* its precharge and the junctions and wire of the fourteen cells left out.
xrow0_0 VDD 0 VDD RWL0 RBL_0 FBVDD VDD 0 bitcell
xrow1_0 VDD 0 VDD RWL1 RBL_0 FBVDD VDD 0 bitcell
xpre_0 PRE_N RBL_0 VDD 0 precharge
crbl_0 RBL_0 0 15f
xrow0_1 VDD 0 VDD RWL0 RBL_1 FBVDD VDD 0 bitcell
xrow1_1 VDD 0 VDD RWL1 RBL_1 FBVDD VDD 0 bitcell
xpre_1 PRE_N RBL_1 VDD 0 precharge
crbl_1 RBL_1 0 15f
xrow0_2 VDD 0 VDD RWL0 RBL_2 FBVDD VDD 0 bitcell
xrow1_2 VDD 0 VDD RWL1 RBL_2 FBVDD VDD 0 bitcell
xpre_2 PRE_N RBL_2 VDD 0 precharge
crbl_2 RBL_2 0 15f
xrow0_3 VDD 0 VDD RWL0 RBL_3 FBVDD VDD 0 bitcell
xrow1_3 VDD 0 VDD RWL1 RBL_3 FBVDD VDD 0 bitcell
xpre_3 PRE_N RBL_3 VDD 0 precharge
crbl_3 RBL_3 0 15f
xrow0_4 VDD 0 VDD RWL0 RBL_4 FBVDD VDD 0 bitcell
xrow1_4 VDD 0 VDD RWL1 RBL_4 FBVDD VDD 0 bitcell
xpre_4 PRE_N RBL_4 VDD 0 precharge
crbl_4 RBL_4 0 15f
xrow0_5 VDD 0 VDD RWL0 RBL_5 FBVDD VDD 0 bitcell
xrow1_5 VDD 0 VDD RWL1 RBL_5 FBVDD VDD 0 bitcell
xpre_5 PRE_N RBL_5 VDD 0 precharge
crbl_5 RBL_5 0 15f
xrow0_6 VDD 0 VDD RWL0 RBL_6 FBVDD VDD 0 bitcell
xrow1_6 VDD 0 VDD RWL1 RBL_6 FBVDD VDD 0 bitcell
xpre_6 PRE_N RBL_6 VDD 0 precharge
crbl_6 RBL_6 0 15f
xrow0_7 VDD 0 VDD RWL0 RBL_7 FBVDD VDD 0 bitcell
xrow1_7 VDD 0 VDD RWL1 RBL_7 FBVDD VDD 0 bitcell
xpre_7 PRE_N RBL_7 VDD 0 precharge
crbl_7 RBL_7 0 15f
xrow0_8 VDD 0 VDD RWL0 RBL_8 FBVDD VDD 0 bitcell
xrow1_8 VDD 0 VDD RWL1 RBL_8 FBVDD VDD 0 bitcell
xpre_8 PRE_N RBL_8 VDD 0 precharge
crbl_8 RBL_8 0 15f
xrow0_9 VDD 0 VDD RWL0 RBL_9 FBVDD VDD 0 bitcell
xrow1_9 VDD 0 VDD RWL1 RBL_9 FBVDD VDD 0 bitcell
xpre_9 PRE_N RBL_9 VDD 0 precharge
crbl_9 RBL_9 0 15f
xrow0_10 VDD 0 VDD RWL0 RBL_10 FBVDD VDD 0 bitcell
xrow1_10 VDD 0 VDD RWL1 RBL_10 FBVDD VDD 0 bitcell
xpre_10 PRE_N RBL_10 VDD 0 precharge
crbl_10 RBL_10 0 15f
xrow0_11 VDD 0 VDD RWL0 RBL_11 FBVDD VDD 0 bitcell
xrow1_11 VDD 0 VDD RWL1 RBL_11 FBVDD VDD 0 bitcell
xpre_11 PRE_N RBL_11 VDD 0 precharge
crbl_11 RBL_11 0 15f

* REFERENCE
xlad LADDER_EN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 VDD 0 reference_ladder
xsel TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ REF0 REF1 REF2 REF3 REF4 VREF VDD 0 tap_selector
xcref VREF 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16
* The 12 amplifiers left out load VREF with their input gates, about 2 fF each.
cvref VREF 0 24f

* DATA
.ic v(xrep.xcell0.sn)={vdd} v(xrep.xcell0.fp)=0 v(xrep.xcell2.sn)={vdd} v(xrep.xcell2.fp)=0 v(xrep.xcell3.sn)={vdd} v(xrep.xcell3.fp)=0 v(xrep.xcell4.sn)={vdd} v(xrep.xcell4.fp)=0 v(xrep.xcell5.sn)={vdd} v(xrep.xcell5.fp)=0 v(xrep.xcell6.sn)={vdd} v(xrep.xcell6.fp)=0 v(xrep.xcell7.sn)={vdd} v(xrep.xcell7.fp)=0 v(xrep.xcell8.sn)={vdd} v(xrep.xcell8.fp)=0 v(xrep.xcell9.sn)={vdd} v(xrep.xcell9.fp)=0 v(xrep.xcell10.sn)={vdd} v(xrep.xcell10.fp)=0 v(xrep.xcell11.sn)={vdd} v(xrep.xcell11.fp)=0 v(xrep.xcell12.sn)={vdd} v(xrep.xcell12.fp)=0 v(xrep.xcell13.sn)={vdd} v(xrep.xcell13.fp)=0 v(xrep.xcell14.sn)={vdd} v(xrep.xcell14.fp)=0 v(xrep.xcell15.sn)={vdd} v(xrep.xcell15.fp)=0
.ic v(xrep.xcell1.sn)=0 v(xrep.xcell1.fp)={vdd}
.ic v(xcol0.xcell0.sn)={vdd} v(xcol0.xcell0.fp)=0 v(xcol0.xcell2.sn)={vdd} v(xcol0.xcell2.fp)=0 v(xcol0.xcell3.sn)={vdd} v(xcol0.xcell3.fp)=0 v(xcol0.xcell4.sn)={vdd} v(xcol0.xcell4.fp)=0 v(xcol0.xcell5.sn)={vdd} v(xcol0.xcell5.fp)=0 v(xcol0.xcell6.sn)={vdd} v(xcol0.xcell6.fp)=0 v(xcol0.xcell7.sn)={vdd} v(xcol0.xcell7.fp)=0 v(xcol0.xcell8.sn)={vdd} v(xcol0.xcell8.fp)=0 v(xcol0.xcell9.sn)={vdd} v(xcol0.xcell9.fp)=0 v(xcol0.xcell10.sn)={vdd} v(xcol0.xcell10.fp)=0 v(xcol0.xcell11.sn)={vdd} v(xcol0.xcell11.fp)=0 v(xcol0.xcell12.sn)={vdd} v(xcol0.xcell12.fp)=0 v(xcol0.xcell13.sn)={vdd} v(xcol0.xcell13.fp)=0 v(xcol0.xcell14.sn)={vdd} v(xcol0.xcell14.fp)=0 v(xcol0.xcell15.sn)={vdd} v(xcol0.xcell15.fp)=0
.ic v(xcol0.xcell1.sn)=0 v(xcol0.xcell1.fp)={vdd}
.ic v(xcol1.xcell0.sn)={vdd} v(xcol1.xcell0.fp)=0 v(xcol1.xcell2.sn)={vdd} v(xcol1.xcell2.fp)=0 v(xcol1.xcell3.sn)={vdd} v(xcol1.xcell3.fp)=0 v(xcol1.xcell4.sn)={vdd} v(xcol1.xcell4.fp)=0 v(xcol1.xcell5.sn)={vdd} v(xcol1.xcell5.fp)=0 v(xcol1.xcell6.sn)={vdd} v(xcol1.xcell6.fp)=0 v(xcol1.xcell7.sn)={vdd} v(xcol1.xcell7.fp)=0 v(xcol1.xcell8.sn)={vdd} v(xcol1.xcell8.fp)=0 v(xcol1.xcell9.sn)={vdd} v(xcol1.xcell9.fp)=0 v(xcol1.xcell10.sn)={vdd} v(xcol1.xcell10.fp)=0 v(xcol1.xcell11.sn)={vdd} v(xcol1.xcell11.fp)=0 v(xcol1.xcell12.sn)={vdd} v(xcol1.xcell12.fp)=0 v(xcol1.xcell13.sn)={vdd} v(xcol1.xcell13.fp)=0 v(xcol1.xcell14.sn)={vdd} v(xcol1.xcell14.fp)=0 v(xcol1.xcell15.sn)={vdd} v(xcol1.xcell15.fp)=0
.ic v(xcol1.xcell1.sn)=0 v(xcol1.xcell1.fp)={vdd}
.ic v(xcol2.xcell0.sn)={vdd} v(xcol2.xcell0.fp)=0 v(xcol2.xcell2.sn)={vdd} v(xcol2.xcell2.fp)=0 v(xcol2.xcell3.sn)={vdd} v(xcol2.xcell3.fp)=0 v(xcol2.xcell4.sn)={vdd} v(xcol2.xcell4.fp)=0 v(xcol2.xcell5.sn)={vdd} v(xcol2.xcell5.fp)=0 v(xcol2.xcell6.sn)={vdd} v(xcol2.xcell6.fp)=0 v(xcol2.xcell7.sn)={vdd} v(xcol2.xcell7.fp)=0 v(xcol2.xcell8.sn)={vdd} v(xcol2.xcell8.fp)=0 v(xcol2.xcell9.sn)={vdd} v(xcol2.xcell9.fp)=0 v(xcol2.xcell10.sn)={vdd} v(xcol2.xcell10.fp)=0 v(xcol2.xcell11.sn)={vdd} v(xcol2.xcell11.fp)=0 v(xcol2.xcell12.sn)={vdd} v(xcol2.xcell12.fp)=0 v(xcol2.xcell13.sn)={vdd} v(xcol2.xcell13.fp)=0 v(xcol2.xcell14.sn)={vdd} v(xcol2.xcell14.fp)=0 v(xcol2.xcell15.sn)={vdd} v(xcol2.xcell15.fp)=0
.ic v(xcol2.xcell1.sn)=0 v(xcol2.xcell1.fp)={vdd}
.ic v(xcol3.xcell0.sn)={vdd} v(xcol3.xcell0.fp)=0 v(xcol3.xcell2.sn)={vdd} v(xcol3.xcell2.fp)=0 v(xcol3.xcell3.sn)={vdd} v(xcol3.xcell3.fp)=0 v(xcol3.xcell4.sn)={vdd} v(xcol3.xcell4.fp)=0 v(xcol3.xcell5.sn)={vdd} v(xcol3.xcell5.fp)=0 v(xcol3.xcell6.sn)={vdd} v(xcol3.xcell6.fp)=0 v(xcol3.xcell7.sn)={vdd} v(xcol3.xcell7.fp)=0 v(xcol3.xcell8.sn)={vdd} v(xcol3.xcell8.fp)=0 v(xcol3.xcell9.sn)={vdd} v(xcol3.xcell9.fp)=0 v(xcol3.xcell10.sn)={vdd} v(xcol3.xcell10.fp)=0 v(xcol3.xcell11.sn)={vdd} v(xcol3.xcell11.fp)=0 v(xcol3.xcell12.sn)={vdd} v(xcol3.xcell12.fp)=0 v(xcol3.xcell13.sn)={vdd} v(xcol3.xcell13.fp)=0 v(xcol3.xcell14.sn)={vdd} v(xcol3.xcell14.fp)=0 v(xcol3.xcell15.sn)={vdd} v(xcol3.xcell15.fp)=0
.ic v(xcol3.xcell1.sn)=0 v(xcol3.xcell1.fp)={vdd}
.ic v(xrow0_0.sn)={vdd} v(xrow0_0.fp)=0 v(xrow0_1.sn)={vdd} v(xrow0_1.fp)=0 v(xrow0_2.sn)={vdd} v(xrow0_2.fp)=0 v(xrow0_3.sn)={vdd} v(xrow0_3.fp)=0 v(xrow0_4.sn)={vdd} v(xrow0_4.fp)=0 v(xrow0_5.sn)={vdd} v(xrow0_5.fp)=0 v(xrow0_6.sn)={vdd} v(xrow0_6.fp)=0 v(xrow0_7.sn)={vdd} v(xrow0_7.fp)=0 v(xrow0_8.sn)={vdd} v(xrow0_8.fp)=0 v(xrow0_9.sn)={vdd} v(xrow0_9.fp)=0 v(xrow0_10.sn)={vdd} v(xrow0_10.fp)=0 v(xrow0_11.sn)={vdd} v(xrow0_11.fp)=0 v(xrow1_0.sn)={vdd} v(xrow1_0.fp)=0 v(xrow1_1.sn)={vdd} v(xrow1_1.fp)=0 v(xrow1_2.sn)={vdd} v(xrow1_2.fp)=0 v(xrow1_3.sn)={vdd} v(xrow1_3.fp)=0 v(xrow1_4.sn)={vdd} v(xrow1_4.fp)=0 v(xrow1_5.sn)={vdd} v(xrow1_5.fp)=0 v(xrow1_6.sn)={vdd} v(xrow1_6.fp)=0 v(xrow1_7.sn)={vdd} v(xrow1_7.fp)=0 v(xrow1_8.sn)={vdd} v(xrow1_8.fp)=0 v(xrow1_9.sn)={vdd} v(xrow1_9.fp)=0 v(xrow1_10.sn)={vdd} v(xrow1_10.fp)=0 v(xrow1_11.sn)={vdd} v(xrow1_11.fp)=0

* STIMULUS
* The code, RE and the row are set between clock edges by the search below, through kit buffers.
vclk CLK_S 0 pulse(0 {vdd} 20n 200p 200p 9.8n 20n)
rclk CLK_S CLK 200
vbuf VBUF 0 {vdd}
vcode0 CODE0 0 dc 0
xcode0 CODE0 0 0 VBUF VBUF REF0 sky130_fd_sc_hd__buf_1
vcode1 CODE1 0 dc 0
xcode1 CODE1 0 0 VBUF VBUF REF1 sky130_fd_sc_hd__buf_1
vcode2 CODE2 0 dc 0
xcode2 CODE2 0 0 VBUF VBUF REF2 sky130_fd_sc_hd__buf_1
vcode3 CODE3 0 dc 0
xcode3 CODE3 0 0 VBUF VBUF REF3 sky130_fd_sc_hd__buf_1
vcode4 CODE4 0 dc 0
xcode4 CODE4 0 0 VBUF VBUF REF4 sky130_fd_sc_hd__buf_1
vre RE_S 0 dc 0
xre RE_S 0 0 VBUF VBUF RE sky130_fd_sc_hd__buf_1
vrow ROW_S 0 dc 0
xrow ROW_S 0 0 VBUF VBUF A0 sky130_fd_sc_hd__buf_1
vsleep SLEEP_S 0 0
rsleep SLEEP_S SLEEP 500

* The run starts from the initial conditions, with no operating point: gmin stepping through the
* latches of the control took most of a run's time.
.tran 200p 550n uic
.save v(vdd) v(clk) v(sae) v(vref) v(qr) v(q0) v(q1) v(q2) v(q3) v(xrep.rbl) v(xcol0.rbl) v(xcol1.rbl) v(xcol2.rbl) v(xcol3.rbl)

.control
let tclk = 20n
* The pin code before calibration, as the macro bench sets it on REF
let ref_code = 8
let code = ref_code
let lo = 0
let hi = 32
let trip_one = -1
let trip_zero = -1
let read_row = 0
let read_on = 0
let n = 1
let tstop = 0.5*tclk
stop when time = $&tstop
run
let supply = v(vdd)[length(v(vdd))-1]

* SEARCH
* Edge 1 idles at the pin code, edges 2 and 3 read rows 0 and 1 at it. Each of the ten search
* steps is an idle edge, on which the new code settles, and a read. Edge 24 idles at the final
* code, and edges 25 and 26 read rows 0 and 1 at it.
while n le 27
  let q = v(qr)[length(v(qr))-1]
  let read_on = 0
  if n eq 2
    let read_on = 1
    let read_row = 0
  end
  if n eq 3
    let read_on = 1
    let read_row = 1
  end
  if n ge 4
    if n le 24
      let step = n - 4
      let phase = step - 2*floor(step/2)
      if phase eq 0
        if n gt 4
          if q gt supply/2
            let hi = floor((lo + hi)/2)
          else
            let lo = floor((lo + hi)/2) + 1
          end
        end
        let code = floor((lo + hi)/2)
        if n eq 14
          let trip_one = lo
          let lo = 0
          let hi = 32
          let code = 16
        end
        if n eq 24
          let trip_zero = lo
          let code = floor((trip_one + trip_zero)/2)
        end
        if code gt 31
          let code = 31
        end
      else
        let read_on = 1
        let read_row = 0
        if n gt 14
          let read_row = 1
        end
      end
    end
  end
  if n eq 25
    let read_on = 1
    let read_row = 0
  end
  if n eq 26
    let read_on = 1
    let read_row = 1
  end
  let level = read_on*supply
  alter vre dc = $&level
  let level = read_row*supply
  alter vrow dc = $&level
  let rest = code
  let bit = 0
  while bit lt 5
    let level = (rest - 2*floor(rest/2))*supply
    alter vcode$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  let n = n + 1
  let tstop = (n - 0.5)*tclk
  if n le 27
    stop when time = $&tstop
  end
  resume
end
print trip_one
print trip_zero
print code

* MARGIN
* RBL against VREF at the rising strobe, and at the end of the decision, taken as SAE starts to
* fall (90% of the supply) before the reset devices turn on, for the highest 1 and the lowest 0 of
* the five columns.
let half = supply/2
let late = 0.9*supply
meas tran strobe_pre1 when v(sae)=$&half rise=1
meas tran strobe_pre0 when v(sae)=$&half rise=2
meas tran strobe_cal1 when v(sae)=$&half rise=13
meas tran strobe_cal0 when v(sae)=$&half rise=14
meas tran end_cal1 when v(sae)=$&late fall=13
meas tran end_cal0 when v(sae)=$&late fall=14
meas tran vref_pre1 find v(vref) at=$&strobe_pre1
meas tran rbl_pre1_xrep find v(xrep.rbl) at=$&strobe_pre1
meas tran rbl_pre1_xcol0 find v(xcol0.rbl) at=$&strobe_pre1
meas tran rbl_pre1_xcol1 find v(xcol1.rbl) at=$&strobe_pre1
meas tran rbl_pre1_xcol2 find v(xcol2.rbl) at=$&strobe_pre1
meas tran rbl_pre1_xcol3 find v(xcol3.rbl) at=$&strobe_pre1
let rbls_pre1 = vector(5)
let rbls_pre1[0] = rbl_pre1_xrep
let rbls_pre1[1] = rbl_pre1_xcol0
let rbls_pre1[2] = rbl_pre1_xcol1
let rbls_pre1[3] = rbl_pre1_xcol2
let rbls_pre1[4] = rbl_pre1_xcol3
let margin_pre1 = vref_pre1 - vecmax(rbls_pre1)
meas tran vref_pre0 find v(vref) at=$&strobe_pre0
meas tran rbl_pre0_xrep find v(xrep.rbl) at=$&strobe_pre0
meas tran rbl_pre0_xcol0 find v(xcol0.rbl) at=$&strobe_pre0
meas tran rbl_pre0_xcol1 find v(xcol1.rbl) at=$&strobe_pre0
meas tran rbl_pre0_xcol2 find v(xcol2.rbl) at=$&strobe_pre0
meas tran rbl_pre0_xcol3 find v(xcol3.rbl) at=$&strobe_pre0
let rbls_pre0 = vector(5)
let rbls_pre0[0] = rbl_pre0_xrep
let rbls_pre0[1] = rbl_pre0_xcol0
let rbls_pre0[2] = rbl_pre0_xcol1
let rbls_pre0[3] = rbl_pre0_xcol2
let rbls_pre0[4] = rbl_pre0_xcol3
let margin_pre0 = vecmin(rbls_pre0) - vref_pre0
meas tran vref_cal1 find v(vref) at=$&strobe_cal1
meas tran rbl_cal1_xrep find v(xrep.rbl) at=$&strobe_cal1
meas tran rbl_cal1_xcol0 find v(xcol0.rbl) at=$&strobe_cal1
meas tran rbl_cal1_xcol1 find v(xcol1.rbl) at=$&strobe_cal1
meas tran rbl_cal1_xcol2 find v(xcol2.rbl) at=$&strobe_cal1
meas tran rbl_cal1_xcol3 find v(xcol3.rbl) at=$&strobe_cal1
let rbls_cal1 = vector(5)
let rbls_cal1[0] = rbl_cal1_xrep
let rbls_cal1[1] = rbl_cal1_xcol0
let rbls_cal1[2] = rbl_cal1_xcol1
let rbls_cal1[3] = rbl_cal1_xcol2
let rbls_cal1[4] = rbl_cal1_xcol3
let margin_cal1 = vref_cal1 - vecmax(rbls_cal1)
meas tran vref_cal0 find v(vref) at=$&strobe_cal0
meas tran rbl_cal0_xrep find v(xrep.rbl) at=$&strobe_cal0
meas tran rbl_cal0_xcol0 find v(xcol0.rbl) at=$&strobe_cal0
meas tran rbl_cal0_xcol1 find v(xcol1.rbl) at=$&strobe_cal0
meas tran rbl_cal0_xcol2 find v(xcol2.rbl) at=$&strobe_cal0
meas tran rbl_cal0_xcol3 find v(xcol3.rbl) at=$&strobe_cal0
let rbls_cal0 = vector(5)
let rbls_cal0[0] = rbl_cal0_xrep
let rbls_cal0[1] = rbl_cal0_xcol0
let rbls_cal0[2] = rbl_cal0_xcol1
let rbls_cal0[3] = rbl_cal0_xcol2
let rbls_cal0[4] = rbl_cal0_xcol3
let margin_cal0 = vecmin(rbls_cal0) - vref_cal0
meas tran vref_end1 find v(vref) at=$&end_cal1
meas tran rbl_end1_xrep find v(xrep.rbl) at=$&end_cal1
meas tran rbl_end1_xcol0 find v(xcol0.rbl) at=$&end_cal1
meas tran rbl_end1_xcol1 find v(xcol1.rbl) at=$&end_cal1
meas tran rbl_end1_xcol2 find v(xcol2.rbl) at=$&end_cal1
meas tran rbl_end1_xcol3 find v(xcol3.rbl) at=$&end_cal1
let rbls_end1 = vector(5)
let rbls_end1[0] = rbl_end1_xrep
let rbls_end1[1] = rbl_end1_xcol0
let rbls_end1[2] = rbl_end1_xcol1
let rbls_end1[3] = rbl_end1_xcol2
let rbls_end1[4] = rbl_end1_xcol3
let margin_end1 = vref_end1 - vecmax(rbls_end1)
meas tran vref_end0 find v(vref) at=$&end_cal0
meas tran rbl_end0_xrep find v(xrep.rbl) at=$&end_cal0
meas tran rbl_end0_xcol0 find v(xcol0.rbl) at=$&end_cal0
meas tran rbl_end0_xcol1 find v(xcol1.rbl) at=$&end_cal0
meas tran rbl_end0_xcol2 find v(xcol2.rbl) at=$&end_cal0
meas tran rbl_end0_xcol3 find v(xcol3.rbl) at=$&end_cal0
let rbls_end0 = vector(5)
let rbls_end0[0] = rbl_end0_xrep
let rbls_end0[1] = rbl_end0_xcol0
let rbls_end0[2] = rbl_end0_xcol1
let rbls_end0[3] = rbl_end0_xcol2
let rbls_end0[4] = rbl_end0_xcol3
let margin_end0 = vecmin(rbls_end0) - vref_end0

* The weaker of 1 and 0
let margin_mv = 1000*margin_cal1
if margin_cal0 lt margin_cal1
  let margin_mv = 1000*margin_cal0
end
let precal_margin_mv = 1000*margin_pre1
if margin_pre0 lt margin_pre1
  let precal_margin_mv = 1000*margin_pre0
end
let margin_end_mv = 1000*margin_end1
if margin_end0 lt margin_end1
  let margin_end_mv = 1000*margin_end0
end
print margin_mv
print precal_margin_mv
print margin_end_mv
print vref_cal1
print vref_end1

* READS AT THE FINAL CODE
* Each of the five outputs must show the row just read, at the stop before the next edge.
meas tran q_one_rep find v(qr) at=510n
meas tran q_one_0 find v(q0) at=510n
meas tran q_one_1 find v(q1) at=510n
meas tran q_one_2 find v(q2) at=510n
meas tran q_one_3 find v(q3) at=510n
meas tran q_zero_rep find v(qr) at=530n
meas tran q_zero_0 find v(q0) at=530n
meas tran q_zero_1 find v(q1) at=530n
meas tran q_zero_2 find v(q2) at=530n
meas tran q_zero_3 find v(q3) at=530n
let final_read_errors = (q_one_rep lt half) + (q_one_0 lt half) + (q_one_1 lt half) + (q_one_2 lt half) + (q_one_3 lt half) + (q_zero_rep gt half) + (q_zero_0 gt half) + (q_zero_1 gt half) + (q_zero_2 gt half) + (q_zero_3 gt half)
print final_read_errors
quit
.endc

.end
