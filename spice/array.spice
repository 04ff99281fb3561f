.include column.spice

.subckt array WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DR WEN PRE_N SAE VREF
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 QR FBVDD VDD VSS

* DATA COLUMNS
xcol0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D0 WEN PRE_N sae0 VREF Q0 FBVDD VDD VSS column
xcol1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D1 WEN PRE_N sae1 VREF Q1 FBVDD VDD VSS column
xcol2 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D2 WEN PRE_N sae2 VREF Q2 FBVDD VDD VSS column
xcol3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D3 WEN PRE_N sae3 VREF Q3 FBVDD VDD VSS column
xcol4 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D4 WEN PRE_N sae4 VREF Q4 FBVDD VDD VSS column
xcol5 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D5 WEN PRE_N sae5 VREF Q5 FBVDD VDD VSS column
xcol6 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D6 WEN PRE_N sae6 VREF Q6 FBVDD VDD VSS column
xcol7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D7 WEN PRE_N sae7 VREF Q7 FBVDD VDD VSS column
xcol8 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D8 WEN PRE_N sae8 VREF Q8 FBVDD VDD VSS column
xcol9 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D9 WEN PRE_N sae9 VREF Q9 FBVDD VDD VSS column
xcol10 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D10 WEN PRE_N sae10 VREF Q10 FBVDD VDD VSS column
xcol11 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D11 WEN PRE_N sae11 VREF Q11 FBVDD VDD VSS column
xcol12 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D12 WEN PRE_N sae12 VREF Q12 FBVDD VDD VSS column
xcol13 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D13 WEN PRE_N sae13 VREF Q13 FBVDD VDD VSS column
xcol14 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D14 WEN PRE_N sae14 VREF Q14 FBVDD VDD VSS column
xcol15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D15 WEN PRE_N sae15 VREF Q15 FBVDD VDD VSS column

* REPLICA COLUMN
* Same column as the data. Calibration writes a 1 into row 0 and a 0 into row 1 and reads QR.
xrep WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ DR WEN PRE_N sae_far VREF QR FBVDD VDD VSS column

* ESTIMATED WIRE LOADS
* Row lines cross 17 columns of 4.2 um, about 70 um of met1 at 0.14 fF/um.
cwwl0 WWL0 VSS 10f
cwwl1 WWL1 VSS 10f
cwwl2 WWL2 VSS 10f
cwwl3 WWL3 VSS 10f
cwwl4 WWL4 VSS 10f
cwwl5 WWL5 VSS 10f
cwwl6 WWL6 VSS 10f
cwwl7 WWL7 VSS 10f
cwwl8 WWL8 VSS 10f
cwwl9 WWL9 VSS 10f
cwwl10 WWL10 VSS 10f
cwwl11 WWL11 VSS 10f
cwwl12 WWL12 VSS 10f
cwwl13 WWL13 VSS 10f
cwwl14 WWL14 VSS 10f
cwwl15 WWL15 VSS 10f
cwal0 WAL0 VSS 10f
cwal1 WAL1 VSS 10f
cwal2 WAL2 VSS 10f
cwal3 WAL3 VSS 10f
cwal4 WAL4 VSS 10f
cwal5 WAL5 VSS 10f
cwal6 WAL6 VSS 10f
cwal7 WAL7 VSS 10f
cwal8 WAL8 VSS 10f
cwal9 WAL9 VSS 10f
cwal10 WAL10 VSS 10f
cwal11 WAL11 VSS 10f
cwal12 WAL12 VSS 10f
cwal13 WAL13 VSS 10f
cwal14 WAL14 VSS 10f
cwal15 WAL15 VSS 10f
crwl0 RWL0 VSS 10f
crwl1 RWL1 VSS 10f
crwl2 RWL2 VSS 10f
crwl3 RWL3 VSS 10f
crwl4 RWL4 VSS 10f
crwl5 RWL5 VSS 10f
crwl6 RWL6 VSS 10f
crwl7 RWL7 VSS 10f
crwl8 RWL8 VSS 10f
crwl9 RWL9 VSS 10f
crwl10 RWL10 VSS 10f
crwl11 RWL11 VSS 10f
crwl12 RWL12 VSS 10f
crwl13 RWL13 VSS 10f
crwl14 RWL14 VSS 10f
crwl15 RWL15 VSS 10f
* Strobe, precharge, write enable and VREF run along the 17 column bottoms.
* SAE enters beside column 0, and the replica column is its far end.
xsae_wire SAE sae0 sae1 sae2 sae3 sae4 sae5 sae6 sae7 sae8 sae9 sae10 sae11 sae12 sae13 sae14 sae15 sae_far VSS sae_wire
cpren PRE_N VSS 10f
cwen WEN VSS 10f
cvref VREF VSS 10f
.ends array

* One column pitch of SAE a segment, 4.2 um of met1 at 0.14 um (about 4 Ohm and 0.6 fF), and the
* same again from the control's output to the first tap.
.subckt sae_wire SAE TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 FAR VSS
rseg0 SAE TAP0 4
cseg0 TAP0 VSS 0.6f
rseg1 TAP0 TAP1 4
cseg1 TAP1 VSS 0.6f
rseg2 TAP1 TAP2 4
cseg2 TAP2 VSS 0.6f
rseg3 TAP2 TAP3 4
cseg3 TAP3 VSS 0.6f
rseg4 TAP3 TAP4 4
cseg4 TAP4 VSS 0.6f
rseg5 TAP4 TAP5 4
cseg5 TAP5 VSS 0.6f
rseg6 TAP5 TAP6 4
cseg6 TAP6 VSS 0.6f
rseg7 TAP6 TAP7 4
cseg7 TAP7 VSS 0.6f
rseg8 TAP7 TAP8 4
cseg8 TAP8 VSS 0.6f
rseg9 TAP8 TAP9 4
cseg9 TAP9 VSS 0.6f
rseg10 TAP9 TAP10 4
cseg10 TAP10 VSS 0.6f
rseg11 TAP10 TAP11 4
cseg11 TAP11 VSS 0.6f
rseg12 TAP11 TAP12 4
cseg12 TAP12 VSS 0.6f
rseg13 TAP12 TAP13 4
cseg13 TAP13 VSS 0.6f
rseg14 TAP13 TAP14 4
cseg14 TAP14 VSS 0.6f
rseg15 TAP14 TAP15 4
cseg15 TAP15 VSS 0.6f
rseg16 TAP15 FAR 4
cseg16 FAR VSS 0.6f
.ends sae_wire
