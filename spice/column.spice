.subckt column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D WEN PRE_N SAE VREF Q FBVDD VDD VSS

* CELLS
xcell0 WWL0 WAL0 WBL RWL0 RBL FBVDD VDD VSS bitcell
xcell1 WWL1 WAL1 WBL RWL1 RBL FBVDD VDD VSS bitcell
xcell2 WWL2 WAL2 WBL RWL2 RBL FBVDD VDD VSS bitcell
xcell3 WWL3 WAL3 WBL RWL3 RBL FBVDD VDD VSS bitcell
xcell4 WWL4 WAL4 WBL RWL4 RBL FBVDD VDD VSS bitcell
xcell5 WWL5 WAL5 WBL RWL5 RBL FBVDD VDD VSS bitcell
xcell6 WWL6 WAL6 WBL RWL6 RBL FBVDD VDD VSS bitcell
xcell7 WWL7 WAL7 WBL RWL7 RBL FBVDD VDD VSS bitcell
xcell8 WWL8 WAL8 WBL RWL8 RBL FBVDD VDD VSS bitcell
xcell9 WWL9 WAL9 WBL RWL9 RBL FBVDD VDD VSS bitcell
xcell10 WWL10 WAL10 WBL RWL10 RBL FBVDD VDD VSS bitcell
xcell11 WWL11 WAL11 WBL RWL11 RBL FBVDD VDD VSS bitcell
xcell12 WWL12 WAL12 WBL RWL12 RBL FBVDD VDD VSS bitcell
xcell13 WWL13 WAL13 WBL RWL13 RBL FBVDD VDD VSS bitcell
xcell14 WWL14 WAL14 WBL RWL14 RBL FBVDD VDD VSS bitcell
xcell15 WWL15 WAL15 WBL RWL15 RBL FBVDD VDD VSS bitcell

* PERIPHERY
xpre PRE_N RBL VDD VSS precharge
xdrv D WEN WBL VDD VSS write_driver
xsa RBL VREF SAE Q QB VDD VSS sense_amp
.ends column
