arbor-hold sense amplifier noise, sampled inputs and the balanced point of a decision

.param ref_code=19
.param vcm={vdd*(64+ref_code)/96}

* AMPLIFIER
* The bitline side is driven at the level of the code's tap. In the decision both sampled nodes
* are held at that level through 1 Ohm that makes no noise, so the latch rests at its balanced
* point. While sampling the same resistors are opened to 1 TOhm. They reach the amplifier's inner
* nodes by their flattened names, which ngspice joins to the nodes inside the instance.
vdd VDD 0 {vdd}
xsa RBL VREF SAE Q QB VDD 0 sense_amp
xload_q Q 0 0 VDD VDD Q_OUT sky130_fd_sc_hd__buf_2
xload_qb QB 0 0 VDD VDD QB_OUT sky130_fd_sc_hd__inv_1
vrbl RBL_S 0 dc {vcm}
rrbl RBL_S RBL 1 noisy=0
vsae SAE_S 0 dc 0
rsae SAE_S SAE 300
vin_rbl IN_RBL 0 dc {vcm} ac 1
rin_rbl IN_RBL xsa.sample_rbl 1e12 noisy=0
vin_ref IN_REF 0 dc {vcm}
rin_ref IN_REF xsa.sample_ref 1e12 noisy=0
rhold_rbl VDD xsa.inner_rbl 1e12 noisy=0
rhold_ref VDD xsa.inner_ref 1e12 noisy=0

* REFERENCE
* Ladder, selector and decoupling as in the macro, at the code on REF.
vlen LEN_S 0 dc {vdd}
rlen LEN_S LADDER_EN 500
xlad LADDER_EN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 VDD 0 reference_ladder
xsel TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ REF0 REF1 REF2 REF3 REF4 VREF VDD 0 tap_selector
xcref VREF 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16
vref0 REF0_S 0 {vdd*(floor(ref_code/1)-2*floor(ref_code/2))}
rref0 REF0_S REF0 500
vref1 REF1_S 0 {vdd*(floor(ref_code/2)-2*floor(ref_code/4))}
rref1 REF1_S REF1 500
vref2 REF2_S 0 {vdd*(floor(ref_code/4)-2*floor(ref_code/8))}
rref2 REF2_S REF2 500
vref3 REF3_S 0 {vdd*(floor(ref_code/8)-2*floor(ref_code/16))}
rref3 REF3_S REF3 500
vref4 REF4_S 0 {vdd*(floor(ref_code/16)-2*floor(ref_code/32))}
rref4 REF4_S REF4 500

.control
* The record runs at tt, 27 C. Values are carried between analyses in variables, since each
* analysis makes new plots, and each spectrum plot is read by its place in the run.
let kt = 1.380649e-23*300.15
op
set supply = "$&v(vdd)"
set common = "$&v(in_ref)"

* SAMPLING
* SAE low, switches on. The integrated noise on each sampled node is its kT/C with every
* capacitance on the node, and the reference side adds the ladder's own noise.
noise v(xsa.sample_rbl) vin_rbl dec 20 1 1e13 1
set sample_rbl = "$&onoise_total"
noise v(xsa.sample_ref) vin_rbl dec 20 1 1e13 1
set sample_ref = "$&onoise_total"

* REFERENCE
* VREF alone, and at 1 MHz the share of the ladder resistor next to the code's tap
noise v(vref) vin_rbl dec 20 1 1e13 1
set vref_total = "$&onoise_total"
setplot noise5
let at = 0
while frequency[at] lt 0.999e6
  let at = at + 1
end
let value = "onoise_r.xlad.xr13.x0.rbody"[at]
set ladder_body = "$&value"
let value = onoise_spectrum[at]
set vref_density = "$&value"

* DECISION
* SAE high, sampled nodes held. While the pair integrates, its drains sit near VDD, so they are
* held there through 1 kOhm that makes no noise. The input-referred density in its white region is
* on the bitline side, with the shares of the input device and of the tail at that frequency.
alter rin_rbl 1
alter rin_ref 1
alter rhold_rbl 1k
alter rhold_ref 1k
alter vsae dc = $supply
op
print v(xsa.tail) v(xsa.inner_rbl) v(xsa.inner_ref) v(xsa.out_rbl) v(xsa.out_ref)
noise v(xsa.inner_ref, xsa.inner_rbl) vin_rbl dec 10 1e3 1e11 1
setplot noise7
let at = 0
while frequency[at] lt 0.999e8
  let at = at + 1
end
let value = inoise_spectrum[at]
set amp_density = "$&value"
let value = inoise_spectrum[0]
set amp_density_1k = "$&value"
let value = "onoise.m.xsa.xm2.msky130_fd_pr__nfet_01v8"[at]
set input_device = "$&value"
let value = "onoise.m.xsa.xm1.msky130_fd_pr__nfet_01v8"[at]
set tail_device = "$&value"
let value = onoise_spectrum[at]
set output_density = "$&value"

* INTEGRATION TIME
* SAE rises with the strobe's edge on 10 mV of input, and the integration ends as an output
* falls a PMOS threshold (0.4 V) below VDD, where the latch takes over.
alter rhold_rbl 1e12
alter rhold_ref 1e12
alter vsae pulse = [ 0 $supply 0.2n 150p 150p 5n 10n ]
let level = $common - 0.01
alter vin_rbl dc = $&level
tran 1p 3n
let late = $supply - 0.4
let half = $supply/2
meas tran strobe when v(sae)=half rise=1
meas tran regenerate_rbl when v(xsa.out_rbl)=late fall=1
meas tran regenerate_ref when v(xsa.out_ref)=late fall=1
let regenerate = min(regenerate_rbl, regenerate_ref)
set integration = "$&regenerate"
set strobe_time = "$&strobe"

* FIGURES
let sample_rbl_uv = 1e6*$sample_rbl
let sample_ref_uv = 1e6*$sample_ref
let sample_uv = sqrt(sample_rbl_uv^2 + sample_ref_uv^2)
let vref_uv = 1e6*$vref_total
let mim_ktc_uv = 1e6*sqrt(kt/(16*16*2e-15))
let ladder_body_nv = 1e9*$ladder_body
let vref_density_nv = 1e9*$vref_density
print sample_rbl_uv sample_ref_uv sample_uv
print vref_uv mim_ktc_uv vref_density_nv ladder_body_nv
let amp_density_nv = 1e9*$amp_density
let amp_density_1k_nv = 1e9*$amp_density_1k
let input_device_nv = 1e9*$input_device
let tail_device_nv = 1e9*$tail_device
let output_density_nv = 1e9*$output_density
let integration_ps = 1e12*($integration - $strobe_time)
let amp_uv = 1e6*$amp_density*sqrt(1/(2*integration_ps*1e-12))
let total_uv = sqrt(amp_uv^2 + sample_uv^2)
print amp_density_nv amp_density_1k_nv output_density_nv input_device_nv tail_device_nv
print integration_ps amp_uv total_uv
.endc

.end
