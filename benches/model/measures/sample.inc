.control
let half = v(vdd)[0]/2

* SAMPLED LEVEL
* The sampled bitline against the sampled reference as SAE crosses half the supply, referred
* to VREF, and RBL there. The window runs from RWL's fall through half the supply.
meas tran row when v(rwl0)=$&half fall=1
meas tran strobe when v(sae)=$&half rise=1
let late_ps = (strobe - row - v(window)[0]*1e-9)*1e12
let sampled = v(xcol.xsa.sample_rbl) - v(xcol.xsa.sample_ref) + v(vref)
meas tran sample_v find sampled at=$&strobe
meas tran bitline_v find v(xcol.rbl) at=$&strobe
print late_ps
print sample_v
print bitline_v
.endc
