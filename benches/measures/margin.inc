.control
* The bench has stopped half a cycle before the first edge, which comes twait + tclk into the run.
let supply = v(vdd)[length(v(vdd))-1]
let half = supply/2

* PIN CODE
let ref_code = 0
let bit = 0
while bit lt 5
  let pin = v(ref$&bit)[length(v(ref$&bit))-1]
  let ref_code = ref_code + (pin gt half)*2^bit
  let bit = bit + 1
end

* SEARCH
* Edge 1 idles at the pin code, edges 2 and 3 read rows 0 and 1 at it. Each of the ten search
* steps is an idle edge, on which the new code settles, and a read. Edges 24 and 25 idle at the
* final code, whose step from the last code of the search can span most of the ladder, and edges
* 26 and 27 read rows 0 and 1 at it. Row 0 holds 1 and row 1 holds 0, so the
* first five steps find the lowest code that reads the 1 as 1 and the next five the lowest code
* that reads the 0 as 1.
let code = ref_code
let lo = 0
let hi = 32
let trip_one = -1
let trip_zero = -1
let read_row = 0
let read_on = 0
let read_edge = vector(14)
let reads = 0
let n = 1
while n le 28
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
          if q gt half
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
  if n eq 26
    let read_on = 1
    let read_row = 0
  end
  if n eq 27
    let read_on = 1
    let read_row = 1
  end
  if read_on eq 1
    let read_edge[reads] = n
    let reads = reads + 1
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
  let tstop = twait + (n - 0.5)*tclk
  if n le 28
    stop when time = $&tstop
  end
  resume
end
print ref_code
print trip_one
print trip_zero
print code

* STROBES
* Each read's strobe is the first rise of SAE at the replica column after its edge, and its
* decision ends as SAE starts to fall (90% of the supply), before the reset devices turn on.
* Reads 1 and 2 are at the pin code, 13 and 14 at the final code. VREF is held against the level
* of the selected tap at the first read's edge, before any read has kicked charge into the
* ladder. Every measure gets a name of its own, so none can keep a value from an earlier read.
let late = 0.9*supply
let vref_error_mv = 0
let quiet = twait + read_edge[0]*tclk
let r = 0
while r lt 14
  let edge_time = twait + read_edge[r]*tclk
  let read = r + 1
  meas tran strobe_r$&read when v(sae_far)=$&half rise=1 td=$&edge_time
  let strobe = strobe_r$&read
  meas tran end_r$&read when v(sae_far)=$&late fall=1 td=$&strobe
  let code_read = 0
  let bit = 0
  while bit lt 5
    let pin = 10*read + bit
    meas tran pin_$&pin find v(ref$&bit) at=$&strobe
    let code_read = code_read + (pin_$&pin gt half)*2^bit
    let bit = bit + 1
  end
  meas tran vref_r$&read find v(vref) at=$&strobe
  meas tran settled_r$&read find v(tap$&code_read) at=$&quiet
  let error_mv = 1000*abs(vref_r$&read - settled_r$&read)
  if error_mv gt vref_error_mv
    let vref_error_mv = error_mv
  end
  let r = r + 1
end
print vref_error_mv

* MARGIN
* RBL against VREF at the strobe for the highest 1 and the lowest 0 of the five columns, and the
* same at the end of the decision.
let rbls = vector(5)
let at_pre1 = strobe_r1
meas tran vref_pre1 find v(vref) at=$&at_pre1
meas tran rbl_pre1_xrep find v(xrep.rbl) at=$&at_pre1
meas tran rbl_pre1_xcol0 find v(xcol0.rbl) at=$&at_pre1
meas tran rbl_pre1_xcol1 find v(xcol1.rbl) at=$&at_pre1
meas tran rbl_pre1_xcol2 find v(xcol2.rbl) at=$&at_pre1
meas tran rbl_pre1_xcol3 find v(xcol3.rbl) at=$&at_pre1
let rbls[0] = rbl_pre1_xrep
let rbls[1] = rbl_pre1_xcol0
let rbls[2] = rbl_pre1_xcol1
let rbls[3] = rbl_pre1_xcol2
let rbls[4] = rbl_pre1_xcol3
let margin_pre1 = vref_pre1 - vecmax(rbls)
let at_pre0 = strobe_r2
meas tran vref_pre0 find v(vref) at=$&at_pre0
meas tran rbl_pre0_xrep find v(xrep.rbl) at=$&at_pre0
meas tran rbl_pre0_xcol0 find v(xcol0.rbl) at=$&at_pre0
meas tran rbl_pre0_xcol1 find v(xcol1.rbl) at=$&at_pre0
meas tran rbl_pre0_xcol2 find v(xcol2.rbl) at=$&at_pre0
meas tran rbl_pre0_xcol3 find v(xcol3.rbl) at=$&at_pre0
let rbls[0] = rbl_pre0_xrep
let rbls[1] = rbl_pre0_xcol0
let rbls[2] = rbl_pre0_xcol1
let rbls[3] = rbl_pre0_xcol2
let rbls[4] = rbl_pre0_xcol3
let margin_pre0 = vecmin(rbls) - vref_pre0
let at_cal1 = strobe_r13
meas tran vref_cal1 find v(vref) at=$&at_cal1
meas tran rbl_cal1_xrep find v(xrep.rbl) at=$&at_cal1
meas tran rbl_cal1_xcol0 find v(xcol0.rbl) at=$&at_cal1
meas tran rbl_cal1_xcol1 find v(xcol1.rbl) at=$&at_cal1
meas tran rbl_cal1_xcol2 find v(xcol2.rbl) at=$&at_cal1
meas tran rbl_cal1_xcol3 find v(xcol3.rbl) at=$&at_cal1
let rbls[0] = rbl_cal1_xrep
let rbls[1] = rbl_cal1_xcol0
let rbls[2] = rbl_cal1_xcol1
let rbls[3] = rbl_cal1_xcol2
let rbls[4] = rbl_cal1_xcol3
let margin_cal1 = vref_cal1 - vecmax(rbls)
let at_cal0 = strobe_r14
meas tran vref_cal0 find v(vref) at=$&at_cal0
meas tran rbl_cal0_xrep find v(xrep.rbl) at=$&at_cal0
meas tran rbl_cal0_xcol0 find v(xcol0.rbl) at=$&at_cal0
meas tran rbl_cal0_xcol1 find v(xcol1.rbl) at=$&at_cal0
meas tran rbl_cal0_xcol2 find v(xcol2.rbl) at=$&at_cal0
meas tran rbl_cal0_xcol3 find v(xcol3.rbl) at=$&at_cal0
let rbls[0] = rbl_cal0_xrep
let rbls[1] = rbl_cal0_xcol0
let rbls[2] = rbl_cal0_xcol1
let rbls[3] = rbl_cal0_xcol2
let rbls[4] = rbl_cal0_xcol3
let margin_cal0 = vecmin(rbls) - vref_cal0
let at_end1 = end_r13
meas tran vref_end1 find v(vref) at=$&at_end1
meas tran rbl_end1_xrep find v(xrep.rbl) at=$&at_end1
meas tran rbl_end1_xcol0 find v(xcol0.rbl) at=$&at_end1
meas tran rbl_end1_xcol1 find v(xcol1.rbl) at=$&at_end1
meas tran rbl_end1_xcol2 find v(xcol2.rbl) at=$&at_end1
meas tran rbl_end1_xcol3 find v(xcol3.rbl) at=$&at_end1
let rbls[0] = rbl_end1_xrep
let rbls[1] = rbl_end1_xcol0
let rbls[2] = rbl_end1_xcol1
let rbls[3] = rbl_end1_xcol2
let rbls[4] = rbl_end1_xcol3
let margin_end1 = vref_end1 - vecmax(rbls)
let at_end0 = end_r14
meas tran vref_end0 find v(vref) at=$&at_end0
meas tran rbl_end0_xrep find v(xrep.rbl) at=$&at_end0
meas tran rbl_end0_xcol0 find v(xcol0.rbl) at=$&at_end0
meas tran rbl_end0_xcol1 find v(xcol1.rbl) at=$&at_end0
meas tran rbl_end0_xcol2 find v(xcol2.rbl) at=$&at_end0
meas tran rbl_end0_xcol3 find v(xcol3.rbl) at=$&at_end0
let rbls[0] = rbl_end0_xrep
let rbls[1] = rbl_end0_xcol0
let rbls[2] = rbl_end0_xcol1
let rbls[3] = rbl_end0_xcol2
let rbls[4] = rbl_end0_xcol3
let margin_end0 = vecmin(rbls) - vref_end0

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

* DIP
* The largest fall of the RBL of a 0 from the strobe to the end of the decision, over the five
* columns, in the read of row 1 at the final code, against that read's margin at the strobe. A 0
* read with no margin left gives a ratio that no limit accepts.
let dip_mv = 0
meas tran rbl_low_xrep min v(xrep.rbl) from=$&at_cal0 to=$&at_end0
let fall_mv = 1000*(rbl_cal0_xrep - rbl_low_xrep)
if fall_mv gt dip_mv
  let dip_mv = fall_mv
end
meas tran rbl_low_xcol0 min v(xcol0.rbl) from=$&at_cal0 to=$&at_end0
let fall_mv = 1000*(rbl_cal0_xcol0 - rbl_low_xcol0)
if fall_mv gt dip_mv
  let dip_mv = fall_mv
end
meas tran rbl_low_xcol1 min v(xcol1.rbl) from=$&at_cal0 to=$&at_end0
let fall_mv = 1000*(rbl_cal0_xcol1 - rbl_low_xcol1)
if fall_mv gt dip_mv
  let dip_mv = fall_mv
end
meas tran rbl_low_xcol2 min v(xcol2.rbl) from=$&at_cal0 to=$&at_end0
let fall_mv = 1000*(rbl_cal0_xcol2 - rbl_low_xcol2)
if fall_mv gt dip_mv
  let dip_mv = fall_mv
end
meas tran rbl_low_xcol3 min v(xcol3.rbl) from=$&at_cal0 to=$&at_end0
let fall_mv = 1000*(rbl_cal0_xcol3 - rbl_low_xcol3)
if fall_mv gt dip_mv
  let dip_mv = fall_mv
end
let dip_to_margin = 1000
if margin_cal0 gt 0
  let dip_to_margin = dip_mv/(1000*margin_cal0)
end
print dip_mv
print dip_to_margin

* DECISIONS AT THE FINAL CODE
* Each of the five outputs must show the row just read, half a cycle after the next edge.
let one_time = twait + 26.5*tclk
let zero_time = twait + 27.5*tclk
meas tran one_rep find v(qr) at=$&one_time
meas tran one_0 find v(q0) at=$&one_time
meas tran one_1 find v(q1) at=$&one_time
meas tran one_2 find v(q2) at=$&one_time
meas tran one_3 find v(q3) at=$&one_time
meas tran zero_rep find v(qr) at=$&zero_time
meas tran zero_0 find v(q0) at=$&zero_time
meas tran zero_1 find v(q1) at=$&zero_time
meas tran zero_2 find v(q2) at=$&zero_time
meas tran zero_3 find v(q3) at=$&zero_time
let decisions_correct = (one_rep gt half) + (one_0 gt half) + (one_1 gt half) + (one_2 gt half) + (one_3 gt half) + (zero_rep lt half) + (zero_0 lt half) + (zero_1 lt half) + (zero_2 lt half) + (zero_3 lt half)
let final_read_errors = 10 - decisions_correct
print decisions_correct
print final_read_errors
.endc
